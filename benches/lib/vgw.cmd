*ng_script vgw.cmd: the largest gate-to-well voltage over the current transient (an ngspice command file)
*
* Run it from a deck's .control section after a transient, with:   source benches/lib/vgw.cmd
* The deck names the pixel xpix, its rails vdd and vb, and its anode net anode.
* It leaves the vector vgw (V) in the current plot: the largest |V(gate) - V(well)| over the
* run, for each device's gate and the well or substrate it sits in:
*   MP1 (vq_det)             gate anode, well nw (the trimmed well)
*   tap switches and the     gates s0 .. s2b at 0 or n7, wells on the top tap n7 (vq_nwbias):
*   shifters' PMOS           |V(nw)| stands in; at code 7, nw is n7 through on switches
*   VDD-well PMOS            gates qg (MP2), armed (MP4), keep, aqb (MP3), rstb (MPU), t0..t2 and the logic nets
*                            det, rst, rsn, dout: |V(vdd) - V(gate)|
*   NMOS on the substrate    gates anode (MN1), keep (MNK), armed, qg, rsn (MN2), aqb, rstb, det, rst, dout:
*                            |V(gate)|
* The logic blocks' inner gates swing between the same rails as the nets listed, so they add
* no larger figure unless a rail is exceeded, which the listed nets would show.
* Only pixel-level nets: signoff does not rename a probe of the drawn core's inner nets
* (v(xpix.xcore.xnw.n7)) to its extracted name, so such a probe voids the run.
let vgw_l = abs(v(xpix.nw) - v(anode))
let vgw_l = vecmax(vgw_l)
let vgw = vgw_l
let vgw_l = vecmax(abs(v(xpix.nw)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(vdd) - v(xpix.qg)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(vdd) - v(xpix.aqb)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(vdd) - v(xpix.rstb)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(vdd) - v(xpix.det)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(vdd) - v(xpix.rst)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(vdd) - v(xpix.rsn)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(vdd) - v(dout)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(vdd) - v(t0)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(anode)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(xpix.qg)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(xpix.rsn)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(xpix.aqb)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(xpix.det)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(xpix.rst)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(dout)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(vdd) - v(xpix.armed)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(xpix.armed)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(xpix.keep)))
if vgw_l > vgw
  let vgw = vgw_l
end
let vgw_l = vecmax(abs(v(vdd) - v(xpix.keep)))
if vgw_l > vgw
  let vgw = vgw_l
end
