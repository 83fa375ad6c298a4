#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# delay.py             Monostable hold-off and reset timeout tables
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tempfile

# ---- paths ------------------------------------------------------------------
ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK    = os.environ.get("PDK_ROOT", "/opt/pdk")
if not os.path.isdir(os.path.join(PDK, "libs.tech")):
    PDK = os.path.join(PDK, "ihp-sg13g2")
MODELS = os.path.join(PDK, "libs.tech", "ngspice", "models")
OSDI   = os.path.join(PDK, "libs.tech", "ngspice", "osdi")

# ---- corners and points -----------------------------------------------------
# corners of the lock: MOS section, VDD, temperature, capacitor and resistor sections
CORNERS = {
    "tt":      ("mos_tt", 1.2,   27, "cap_typ", "res_typ"),
    "ss_cold": ("mos_ss", 1.08, -20, "cap_wcs", "res_wcs"),
    "ff_hot":  ("mos_ff", 1.32,  85, "cap_bcs", "res_bcs"),
    "sf_cold": ("mos_sf", 1.32, -20, "cap_typ", "res_typ"),
    "fs_hot":  ("mos_fs", 1.08,  85, "cap_typ", "res_typ"),
}
VB = 1.5                                    # n-well rail, V

# vctl points (V); those above VDD are skipped, VDD itself is added
VCTL = [0.0, 0.20, 0.30, 0.35, 0.40, 0.45, 0.50, 0.60, 0.70, 0.80, 1.00, 1.20, 1.32]
# Let the hold-off rise with vctl by 0.1 % at most. Below about 0.3 V the floor timer sets it
# almost alone, and the solver's noise there (12 ps in 75 ns at sf_cold) exceeds the stack's share.
MONO_TOL = 1e-3

# ---- decks ------------------------------------------------------------------
# qg stays low after 2 ns, so det stays high and the monostable repeats its hold-off and a
# reset that the timeout ends
DECK = """vq_mono delay table point
.lib {models}/cornerMOSlv.lib {mos}
.lib {models}/cornerCAP.lib {cap}
.include {root}/ip/vq_buf.sp
.include {root}/ip/vq_mono.sp
.include {root}/ip/vq_gates.sp
.temp {temp}
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vctl vctl 0 {vctl}
Var ar_en 0 {vdd}
Vaq aq_en 0 {vdd}
* qg: high (armed), then falls at 2 ns with a 100 ps edge and stays low
Vqg qgs 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
Rqg qgs qg 1k
xbuf qg aq_en det armed keep dout vdd 0 vq_buf
xmono det ar_en vctl rst latch vdd 0 vq_mono
xgates rst aq_en ar_en aqb rsn rstb vdd 0 vq_gates
* estimated loads: dout 20 fF; MP3 gate about 30 fF; MN2 gate about 8 fF; armed (MP4, MNK)
* about 35 fF; wires 1-2 fF
Cdout dout 0 20f
Carmed armed 0 35f
Caqb aqb 0 30f
Crsn rsn 0 10f
Crst rst 0 1f
.control
set num_threads=1
* steps of at most 1 ns: longer steps over a slow hold-off made ngspice stop at the reset edge
tran {tstep} {tstop} 0 {tmax}
let th = -1
let tr1 = -1
let tf1 = -1
let tr2 = -1
meas tran th trig v(det) val={half} rise=1 targ v(rst) val={half} rise=1
meas tran tr1 when v(rst)={half} rise=1
meas tran tf1 when v(rst)={half} fall=1
meas tran tr2 when v(rst)={half} rise=2
echo "RESULT $&th $&tr1 $&tf1 $&tr2"
.endc
.end
"""


PATH_DECK = """vq_mono reset path: the whole pixel through one photon at vctl = VDD
.lib {models}/cornerMOSlv.lib {mos}
.lib {models}/cornerCAP.lib {cap}
.lib {models}/cornerRES.lib {res}
.include {root}/ip/vilqar_pixel.sp
.include {root}/benches/lib/spad.sp
.temp {temp}
.option method=gear reltol=1e-4
* power-up in the datasheet's order (VB, then VDD), AQ+AR mode, trim code 0
VB vb 0 PWL(0 0 2n {vb})
VDD vdd 0 PWL(0 0 2n 0 4n {vdd})
VK k 0 {vk}
Vctl vctl 0 PWL(0 0 2n 0 4n {vdd})
Ven en 0 PWL(0 0 2n 0 4n {vdd})
Vlo lo 0 0
* one photon at 20 ns
VT trig 0 PWL(0 0 20n 0 20.01n 1 20.02n 1 20.03n 0)
xspad k anode trig spad
xpix anode dout vctl lo lo lo lo en en lo vdd vb 0 vilqar_pixel
Cdout dout 0 20f
.ic v(anode)=0 v(xpix.latch)=0
.control
set num_threads=1
tran 2p 40n 0 20p
let tr = -1
let ta = -1
let td = -1
let tf = -1
meas tran tr when v(xpix.rst)={half} rise=1 td=20n
meas tran ta when v(xpix.armed)={half} rise=1 td=20n
meas tran td when v(xpix.det)={half} fall=1 td=20n
meas tran tf when v(xpix.rst)={half} fall=1 td=20n
echo "PATH $&tr $&ta $&td $&tf"
.endc
.end
"""


# ---- runs -------------------------------------------------------------------

def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write("osdi %s\n" % os.path.join(OSDI, name))
        f.write("set num_threads=1\n")


def four_times(folder, name, deck, tag, where):
    """Run one deck; return the four times of its TAG line, and the match."""
    path = os.path.join(folder, name)
    with open(path, "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    out = p.stdout + p.stderr
    m = re.search(r"^%s\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$" % tag, out, re.M)
    if p.returncode != 0 or not m:
        raise RuntimeError("ngspice failed %s:\n%s" % (where, out[-2000:]))
    try:
        values = [float(x) for x in m.groups()]
    except ValueError:
        raise RuntimeError("unparsable result %s: %s" % (where, m.group(0)))
    return (*values, m)


def run_point(folder, corner, vctl, tstop, tmax_ps=1000.0):
    mos, vdd, temp, cap, _ = CORNERS[corner]
    deck = DECK.format(models=MODELS, mos=mos, cap=cap, root=ROOT, temp=temp, vdd=vdd,
                       vctl=vctl, half=vdd / 2, tstop="%.6gn" % tstop,
                       tstep="%.3gp" % max(5.0, tstop * 1e3 / 2000),
                       tmax="%.3gp" % min(tmax_ps, max(5.0, tstop * 1e3 / 2000)))
    where = "at %s vctl=%.3f" % (corner, vctl)
    th, tr1, tf1, tr2, m = four_times(folder, "pt.sp", deck, "RESULT", where)
    if min(th, tr1, tf1, tr2) <= 0 or not (tr1 < tf1 < tr2):
        raise RuntimeError("a timing edge was not found at %s vctl=%.3f: %s"
                           % (corner, vctl, m.group(0)))
    return th * 1e9, (tf1 - tr1) * 1e9, (tr2 - tr1) * 1e9


def reset_path(folder, corner):
    """rst up to armed up (ns) in the whole pixel's first reset at vctl = VDD."""
    mos, vdd, temp, cap, res = CORNERS[corner]
    deck = PATH_DECK.format(models=MODELS, mos=mos, cap=cap, res=res, root=ROOT, temp=temp,
                            vdd=vdd, vb=VB, vk=10 + vdd, half=vdd / 2)
    tr, ta, td, tf, m = four_times(folder, "path.sp", deck, "PATH",
                                   "in the reset-path run at %s" % corner)
    if min(tr, ta, td, tf) <= 0 or not (tr < td < tf and tr < ta):
        raise RuntimeError("reset-path edges missing or out of order at %s (the reset must end "
                           "on det, after det falls): %s" % (corner, m.group(0)))
    return (ta - tr) * 1e9


# ---- tables -----------------------------------------------------------------

def table(corner):
    mos, vdd, temp, cap, res = CORNERS[corner]
    points = sorted({v for v in VCTL if v < vdd - 1e-9} | {vdd}, reverse=True)
    rows = []
    tstop = 20.0
    with tempfile.TemporaryDirectory(prefix="vq_delay_") as folder:
        spiceinit(folder)
        for v in points:
            # Retry a point up to four times: longer when two cycles do not fit (a lower vctl
            # is slower), with shorter steps when ngspice stops with "timestep too small"
            # after a long quiet stretch.
            tmax_ps = 1000.0
            for attempt in range(4):
                try:
                    th, tw, tp = run_point(folder, corner, v, tstop, tmax_ps)
                    break
                except RuntimeError as e:
                    if attempt == 3:
                        raise
                    if "Timestep too small" in str(e):
                        tmax_ps /= 5
                    else:
                        tstop *= 6
            rows.append((v, th, tw, tp))
            tstop = max(20.0, 2.0 + 3.0 * tp)
        path_ns = reset_path(folder, corner)
    rows.sort()
    for (v1, th1, _, _), (v2, th2, _, _) in zip(rows, rows[1:]):
        if th2 > th1 * (1 + MONO_TOL):
            raise RuntimeError("hold-off rises with vctl at %s: %.4f ns at %.2f V, "
                               "%.4f ns at %.2f V" % (corner, th1, v1, th2, v2))
    timeout_vdd = rows[-1][2]
    ratio = timeout_vdd / path_ns
    lo_share = rows[0][2] / rows[0][1]
    out = os.path.join(ROOT, "design", "tables", "delay_%s.txt" % corner)
    with open(out, "w") as f:
        f.write("# generated by design/delay.py: vq_mono hold-off and reset timeout against vctl, and "
                "the reset path\n")
        f.write("# corner %s: %s, VDD %.2f V, %d C, %s, %s; schematic (transistors, kit MIM, "
                "estimated wire loads)\n" % (corner, mos, vdd, temp, cap, res))
        f.write("# holdoff_ns: det up to rst up; timeout_ns: rst width with det held high; "
                "repeat_ns: rst up to the next rst up\n")
        f.write("# at vctl = VDD: reset path (rst up to armed up, whole pixel, one photon) %.4f ns; "
                "timeout %.4f ns; timeout / path %.2f\n" % (path_ns, timeout_vdd, ratio))
        f.write("# at vctl = %.2f V (low end): timeout / hold-off %.1f %%\n"
                % (rows[0][0], 100 * lo_share))
        f.write("%8s %12s %12s %12s\n" % ("vctl_v", "holdoff_ns", "timeout_ns", "repeat_ns"))
        for v, th, tw, tp in rows:
            f.write("%8.3f %12.4f %12.4f %12.4f\n" % (v, th, tw, tp))
    return out, rows, path_ns, ratio, lo_share


# ---- main -------------------------------------------------------------------

def main():
    ap = argparse.ArgumentParser(description="Monostable delay tables against vctl.")
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS),
                    help="one corner (repeatable); default: all five")
    args = ap.parse_args()
    corners = args.corner or list(CORNERS)
    for c in corners:
        try:
            out, rows, path_ns, ratio, lo_share = table(c)
        except (RuntimeError, OSError) as e:
            print("Error: %s" % e, file=sys.stderr)
            return 1
        lo, hi = rows[0], rows[-1]
        print("%s: hold-off %.3f ns at vctl %.2f V, %.3f ns at %.2f V; at vctl = VDD: reset path "
              "(rst up to armed up) %.3f ns, timeout %.3f ns, ratio %.2f; at %.2f V: timeout %.3f ns "
              "(%.1f %% of the hold-off) -> %s"
              % (c, hi[1], hi[0], lo[1], lo[0], path_ns, hi[2], ratio, lo[0], lo[2],
                 100 * lo_share, os.path.relpath(out, ROOT)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
