#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_model.py         Verilog-A pixel model against the transistors
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasError, parse_figure, read_arrivals, read_wrdata  # noqa: E402
from model import measure  # noqa: E402
from model.photons import write_stream  # noqa: E402

# ---- bench settings ---------------------------------------------------------
VA  = ROOT / "model" / "vq_pixel.va"
LIB = ROOT / "benches" / "lib"
T1  = 20e-9                                 # first photon, once the pixel is armed
# hold-off points (V) below VDD; VDD itself is the last point
VCTL_POINTS = (0.0, 0.4, 0.5, 0.6, 0.7, 0.85)
HELD_AT     = 0.75                          # held photon, at this fraction of the reset

# count test at vctl = VDD
RATES          = (1e6, 3e6, 10e6, 30e6, 100e6)   # 1/s
STREAMS        = 40                         # streams a rate
STREAM_PHOTONS = 500                        # short sources step faster
SEED0          = 3000                       # stream k of rate i: SEED0 + 100 i + k
SETTLE_NS      = 100.0
TAIL           = 20e-9                      # run past the window's end

# longest model steps; the model bounds its own steps while a timer runs
PAIR_TMAX   = 0.5e-9
STREAM_TMAX = 100e-9


class BenchError(Exception):
    """A simulation failed or a file is missing: the run fails."""


# ---- set-up -----------------------------------------------------------------

def environment():
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this through signoff sim or signoff run")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD is not a number") from None
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return {"dir": folder, "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]), "vdd": vdd,
            "corner": os.environ.get("SIGNOFF_CORNER", "?")}


def ngspice(folder, name, deck):
    """Run a deck in batch mode in folder; return its log. A non-zero exit is a failure."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        lines = [l for l in text.splitlines() if "rror" in l][-3:]
        raise BenchError(f"ngspice {name} exited {done.returncode}: {' | '.join(lines)} (log {log})")
    return text


def compile_model(folder):
    osdi = folder / "vq_pixel.osdi"
    done = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {VA}: {(done.stdout + done.stderr)[-500:]}")
    return osdi


# ---- pixel (transistors) ----------------------------------------------------

def pixel_sources(folder):
    """The pixel top without its .include lines, and benches/lib/frame.sp with absolute includes."""
    top = folder / "vilqar_pixel_top.sp"
    lines = (ROOT / "ip" / "vilqar_pixel.sp").read_text().splitlines()
    top.write_text("\n".join(l for l in lines if not l.lower().startswith(".include")) + "\n")
    frame = []
    for line in (LIB / "frame.sp").read_text().splitlines():
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip()
            line = f".include {top}" if target.endswith("vilqar_pixel.sp") else f".include {LIB / target}"
        frame.append(line)
    return "\n".join(frame)


PIXEL_SAVE    = "v(xspad.s) v(dout) v(xpix.rst) v(anode)"
PIXEL_COLUMNS = ("time", "onset", "dout", "rst", "anode")


def pixel_deck(env):
    vdd, half = env["vdd"], env["vdd"] / 2
    out = [
        "Vilqar model bench: the pixel's runs for the model's parameters, and the pixel's dead time",
        f".include {env['header']}",
        f".include {env['netlist']}",
        pixel_sources(env["dir"]),
        f".include {LIB / 'rails.sp'}",
        f".include {LIB / 'modes.sp'}",
        f".include {LIB / 'replica.sp'}",
        ".param vpqv=0",
        "* photon pair (benches/lib/deadtime.cmd's); the second 5 us away in the single runs",
        ".param dt_t1=20n dt_d2n=5000 dt_d2p=0",
        ".param dt_d2={dt_d2n*1e-9 + dt_d2p*1e-12}",
        "VT trig 0 PWL(0 0 {dt_t1} 0 {dt_t1+10p} 1 {dt_t1+20p} 1 {dt_t1+30p} 0",
        "+ {dt_t1+dt_d2} 0 {dt_t1+dt_d2+10p} 1 {dt_t1+dt_d2+20p} 1 {dt_t1+dt_d2+30p} 0)",
        ".ic v(anode)=0 v(xpix.latch)=0",
        ".csparam dt_t1c={dt_t1}",
        ".csparam dt_vdd={vdd}",
        ".control",
        "set num_threads=1",
        f"setcs sourcepath = ( $sourcepath {ROOT} )",
        "source benches/lib/trim.cmd",
        f"save {PIXEL_SAVE}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "* ---- one photon at vctl = VDD",
        f"alterparam vctlv = {vdd}",
        "reset",
        "tran 2p 40n 0 50p",
        f"wrdata px_single.txt {PIXEL_SAVE}",
        "let pm_r = -1",
        "let pm_f = -1",
        f"meas tran pm_r when v(xpix.rst)={half} rise=1 td=20n",
        f"meas tran pm_f when v(xpix.rst)={half} fall=1 td=20n",
        "if pm_r < 20e-9 | pm_f < pm_r",
        "  echo \"Error: model bench: no reset after the single photon\"",
        "  quit 1",
        "end",
        "* ---- a second photon held in the reset",
        f"let pm_x = pm_r + {HELD_AT} * (pm_f - pm_r) - 20e-9",
        "let pm_n = floor(pm_x * 1e9)",
        "let pm_p = (pm_x - pm_n * 1e-9) * 1e12",
        "alterparam dt_d2n = $&pm_n",
        "alterparam dt_d2p = $&pm_p",
        "reset",
        "tran 2p 40n 0 50p",
        f"wrdata px_held.txt {PIXEL_SAVE}",
        "alterparam dt_d2n = 5000",
        "alterparam dt_d2p = 0",
    ]
    for k, vctl in enumerate(VCTL_POINTS):
        out += [
            f"* ---- one photon at vctl = {vctl} V: stop doubled from 60 ns until rst has fallen;",
            "* longest step as in deadtime.cmd (at most 100 ps: 160 ps stopped with 'timestep too small' at sf_cold)",
            f"alterparam vctlv = {vctl}",
            "reset",
            "setplot const",
            "let pm_m = vector(2)",
            "let pm_stop = 60e-9",
            "let pm_k = 0",
            "while pm_k < 6",
            "  let pm_tmax = 50e-12 + pm_stop / 2000",
            "  if pm_tmax > 100e-12",
            "    let pm_tmax = 100e-12",
            "  end",
            "  tran 2p $&pm_stop 0 $&pm_tmax",
            f"  wrdata px_vctl{k}.txt {PIXEL_SAVE}",
            "  let pm_e = -1",
            f"  meas tran pm_e when v(xpix.rst)={half} fall=1 td=20n",
            "  let pm_m[0] = pm_e",
            "  let pm_m[1] = time[length(time)-1]",
            "  set pm_plot = $curplot",
            "  setplot const",
            "  destroy $pm_plot",
            "  if pm_m[1] < pm_stop * 0.99999",
            f"    echo \"Error: model bench: the run at vctl = {vctl} V stopped early\"",
            "    quit 1",
            "  end",
            "  if pm_m[0] > 0",
            "    let pm_k = 9",
            "  else",
            "    let pm_stop = 2 * pm_stop",
            "    let pm_k = pm_k + 1",
            "  end",
            "end",
        ]
    out += [
        "* ---- the pixel's dead time at vctl = VDD, by its one definition",
        f"alterparam vctlv = {vdd}",
        "reset",
        "setplot const",
        "let dt_guess = 4e-9",
        "source benches/lib/deadtime.cmd",
        "setplot const",
        "echo \"pixel_dead_ns = $&dt_ns\"",
        "echo \"pixel_rst_ns = $&dt_rst_ns\"",
        "echo \"pixel_dout_high_ns = $&dt_hi1_ns\"",
        "echo \"pixel_dout_low_ns = $&dt_lo_ns\"",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(out) + "\n"


def read_pixel_wave(path, stop=None):
    wave = read_wrdata(path, PIXEL_COLUMNS)
    if stop is not None and wave["time"][-1] < stop * 0.99999:
        raise MeasError(f"{path}: the run stopped at {wave['time'][-1]:g} s, before {stop:g} s")
    return wave


def run_pixel(env):
    log = ngspice(env["dir"], "pixel", pixel_deck(env))
    vdd, folder = env["vdd"], env["dir"]
    params = measure.single_params(read_pixel_wave(folder / "px_single.txt", 40e-9), vdd, T1)
    params["t_det_rst"] = measure.held_delay(read_pixel_wave(folder / "px_held.txt", 40e-9), vdd, T1)
    holds = []
    for k, vctl in enumerate(VCTL_POINTS):
        holds.append((vctl, measure.hold_off(read_pixel_wave(folder / f"px_vctl{k}.txt"), vdd, T1)))
    holds.append((vdd, params["t_hold"]))
    figures = {name: parse_figure(log, name) for name in
               ("pixel_dead_ns", "pixel_rst_ns", "pixel_dout_high_ns", "pixel_dout_low_ns")}
    return params, holds, figures


# ---- model ------------------------------------------------------------------

def model_card(params, holds):
    words = [f"{k}={params[k]:.6e}" for k in ("t_det", "t_det_rst", "t_arm", "t_dfall", "t_rst")]
    for i, (vctl, hold) in enumerate(holds, 1):
        words.append(f"hv{i}={vctl:.6g} ht{i}={hold:.6e}")
    lines, line = [], ".model vqpix vq_pixel"
    for w in words:
        if len(line) + len(w) > 90:
            lines.append(line)
            line = "+"
        line += " " + w
    return "\n".join(lines + [line])


def model_deck(title, osdi, card, vdd, vctl, trigger, stop, tmax, saves, wrfile):
    return "\n".join([
        title,
        "* Backward Euler: a latch's set and reset relaxations stay within 0..1 at any step (the",
        "* trapezoidal rule and second-order gear overshoot on steps longer than the latch's time)",
        ".option method=gear maxord=1",
        f"VDD vdd 0 {vdd}",
        f"Vctl vctl_s 0 {vctl}",
        "Rctl vctl_s vctl 1k",
        trigger,
        "N1 trig dout vctl vdd 0 vqpix",
        card,
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        f"save {saves}",
        f"tran {tmax:.6g} {stop:.15g} 0 {tmax:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata {wrfile} {saves}",
        "quit 0",
        ".endc",
        ".end",
    ]) + "\n"


def pulse(start):
    """PWL points of one photon: 0/1 V, 10 ps edges, 20 ps at half height, from start (s)."""
    return [(start, 0), (start + 10e-12, 1), (start + 20e-12, 1), (start + 30e-12, 0)]


def pair_trigger(delay):
    points = [(0, 0)] + pulse(T1) + pulse(T1 + delay)
    return "VT trig 0 PWL(" + " ".join(f"{t:.15g} {v}" for t, v in points) + ")"


MODEL_SAVE = "v(n1#aval) v(dout) v(n1#rst)"


class ModelPair:
    """Pair runs of the model at vctl, for the bisection; each run is kept for the record."""

    def __init__(self, env, osdi, card, vctl):
        self.env, self.osdi, self.card, self.vctl, self.runs = env, osdi, card, vctl, 0

    def wave(self, delay, tail=15e-9):
        self.runs += 1
        name = f"model_pair{self.runs}"
        stop = T1 + 2.2 * delay + tail + 10e-9
        deck = model_deck(f"Vilqar model: photon pair {delay * 1e9:.4f} ns apart", self.osdi, self.card,
                          self.env["vdd"], self.vctl, pair_trigger(delay), stop, PAIR_TMAX, MODEL_SAVE,
                          f"{name}.txt")
        ngspice(self.env["dir"], name, deck)
        wave = read_wrdata(self.env["dir"] / f"{name}.txt", ("time", "onset", "dout", "rst"))
        if wave["time"][-1] < stop * 0.99999:
            raise MeasError(f"{name}: the run stopped early")
        wave["rst"] = wave["rst"] * self.env["vdd"]  # the model's rst state is 0..1
        return wave

    def counts(self, delay):
        return measure.pair_counts(self.wave(delay), self.env["vdd"], T1)


def model_cycle(env, osdi, card, vctl):
    """The model's own cycle from one photon (its parameters as they come out), for the record."""
    pair = ModelPair(env, osdi, card, vctl)
    e = measure.event(pair.wave(5000e-9, tail=40e-9), env["vdd"], T1)
    return {
        "model_t_det_ps": (e["dout_rise"] - e["onset"]) * 1e12,
        "model_t_hold_ps": (e["rst_rise"] - e["dout_rise"]) * 1e12,
        "model_t_dfall_ps": (e["dout_fall"] - e["rst_rise"]) * 1e12,
        "model_t_rst_ps": (e["rst_fall"] - e["rst_rise"]) * 1e12,
    }


def model_dead_time(env, osdi, card, vctl, guess):
    """The model's dead time (s), and its cycle's widths from a pair 20 ps further apart."""
    pair = ModelPair(env, osdi, card, vctl)
    hi, lo, _ = measure.bisect_bound(pair.counts, 0.2e-9, guess)
    wave = pair.wave(hi + 20e-12)
    first = measure.event(wave, env["vdd"], T1)
    second_rise = measure.first_edge(wave["time"], wave["dout"], env["vdd"] / 2, env["vdd"] / 5,
                                     first["dout_fall"], True, "dout (second pulse)")
    tau = T1 + hi + measure.ARRIVAL_S - first["onset"]
    widths = {
        "model_rst_ns": (first["rst_fall"] - first["rst_rise"]) * 1e9,
        "model_dout_high_ns": (first["dout_fall"] - first["dout_rise"]) * 1e9,
        "model_dout_low_ns": (second_rise - first["dout_fall"]) * 1e9,
    }
    return tau, widths, pair.runs


def count_test(env, osdi, card, vctl, tau, tag=""):
    """{rate: figures} of the count test at vctl, each over STREAMS streams of STREAM_PHOTONS."""
    folder, vdd = env["dir"], env["vdd"]
    results = {}
    for i, rate in enumerate(RATES):
        chunks, rule = [], 0
        for k in range(STREAMS):
            name = f"stream{tag}_{rate / 1e6:g}mcps_{k}"
            write_stream(folder, name, rate, STREAM_PHOTONS, SETTLE_NS, SEED0 + 100 * i + k)
            arrivals, header = read_arrivals(folder / f"{name}.txt")
            stop = (int(header["window_end_ns"]) + 1) * 1e-9 + TAIL
            trigger = f".include {folder / (name + '.inc')}\nVlo trig_lo 0 0"
            deck = model_deck(f"Vilqar model: {STREAM_PHOTONS} photons at {rate / 1e6:g} Mcps", osdi, card,
                              vdd, vctl, trigger, stop, STREAM_TMAX, "v(dout) v(trig)", f"{name}_wave.txt")
            ngspice(folder, name, deck)
            wave = read_wrdata(folder / f"{name}_wave.txt", ("time", "dout", "trig"))
            counted = measure.stream_count(wave, arrivals, header, vdd)
            window = (header["window_end_ns"] - header["window_start_ns"]) * 1e-9
            chunks.append((len(arrivals), window, counted))
            rule += measure.rule_count(arrivals, tau)
            (folder / f"{name}_wave.txt").unlink()  # large; the counts are printed
        figures = measure.rate_error(chunks, tau)
        figures["photons"] = sum(c[0] for c in chunks)
        figures["counted"] = sum(c[2] for c in chunks)
        figures["rule_on_arrivals"] = rule
        results[rate] = figures
    return results


# ---- report -----------------------------------------------------------------

def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model bench (run through signoff).")
    parser.add_argument("--curve", action="store_true",
                        help="also the count-rate curve at vctl = 0 V (outside CI)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        env = environment()
        osdi = compile_model(env["dir"])
        params, holds, pixel = run_pixel(env)
        pixel_done = time.monotonic()
        if not params["t_arm"] < params["t_rst"]:
            raise MeasError("the anode is low only after the reset has ended: the model's cycle does not apply")
        card = model_card(params, holds)
        (env["dir"] / "model_card.txt").write_text(card + "\n")
        cycle = model_cycle(env, osdi, card, env["vdd"])
        tau, widths, runs = model_dead_time(env, osdi, card, env["vdd"], 4e-9)
        pixel_tau = pixel["pixel_dead_ns"] * 1e-9
        dead_err = measure.dead_error_pct(tau, pixel_tau)
        rates = count_test(env, osdi, card, env["vdd"], tau)
        worst_at, count_err = measure.worst_rate(rates)
        curve = None
        if args.curve:
            tau0, _, _ = model_dead_time(env, osdi, card, 0.0, 40e-9)
            curve = (tau0, count_test(env, osdi, card, 0.0, tau0, tag="_v0"))
    except (BenchError, MeasError, OSError) as error:
        print(f"Error: model bench: {error}")
        return 1
    ended = time.monotonic()
    print(f"model bench at {env['corner']}: parameters measured on the pixel (transistors), vctl = VDD")
    for key in ("t_det", "t_det_rst", "t_arm", "t_dfall", "t_rst", "t_hold"):
        report(f"param_{key}_ps", params[key] * 1e12)
    for i, (vctl, hold) in enumerate(holds, 1):
        report(f"param_hold{i}_ns", hold * 1e9)
        report(f"param_hold{i}_vctl_v", vctl)
    for key, value in pixel.items():
        report(key, value)
    for key, value in cycle.items():
        report(key, value)
    report("model_dead_ns", tau * 1e9)
    report("model_dead_runs", runs)
    for key, value in widths.items():
        report(key, value)
    report("dead_err_pct", dead_err)
    for rate, f in rates.items():
        tag = f"{rate / 1e6:g}mcps"
        report(f"counted_mcps_{tag}", f["counted_mcps"])
        report(f"expected_mcps_{tag}", f["expected_mcps"])
        report(f"err_pct_{tag}", f["count_err_pct"])
        report(f"rule_err_pct_{tag}", abs(f["counted"] - f["rule_on_arrivals"]) / f["rule_on_arrivals"] * 100)
    print(f"worst count error at {worst_at / 1e6:g} Mcps")
    report("count_err_pct", count_err)
    report("run_pixel_s", pixel_done - started, 4)
    report("run_total_s", ended - started, 4)
    if curve is not None:
        tau0, rates0 = curve
        lines = ["# generated by model/run_model.py --curve: the model's count rate at both dead-time ends",
                 f"# corner {env['corner']}; tau_vdd_ns = {tau * 1e9:.6g}; tau_0v_ns = {tau0 * 1e9:.6g}",
                 "# vctl incident_mcps counted_mcps expected_mcps err_pct photons"]
        for label, table in (("vdd", rates), ("0", rates0)):
            for f in table.values():
                lines.append(f"{label} {f['incident_mcps']:.6g} {f['counted_mcps']:.6g} {f['expected_mcps']:.6g} "
                             f"{f['count_err_pct']:.4g} {f['photons']}")
        (env["dir"] / "model_curve.txt").write_text("\n".join(lines) + "\n")
        report("model_dead_0v_ns", tau0 * 1e9)
        report("curve_0v_worst_err_pct", max(f["count_err_pct"] for f in rates0.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
