*ng_script armed.cmd: check that the pixel is armed just before the first photon (an ngspice command file)
*
* Run it from a deck's .control section after a transient, with:   source benches/lib/armed.cmd
* The deck names the pixel xpix and its anode net anode, and has the vectors tphc (time of the
* first photon) and vddc (VDD) in its const plot (.csparam). Armed, 100 ps before the photon:
* qg above 0.9 VDD, rst below 0.1 VDD, the anode below 50 mV. Otherwise it prints an Error
* line and quits, so that no figure of an unarmed pixel is printed.
let armed_t = tphc - 100p
let armed_qg = -1
let armed_rst = -1
let armed_a = -1
meas tran armed_qg find v(xpix.qg) at=$&armed_t
meas tran armed_rst find v(xpix.rst) at=$&armed_t
meas tran armed_a find v(anode) at=$&armed_t
if armed_qg < 0.9*vddc | armed_rst > 0.1*vddc | armed_a > 0.05 | armed_rst < -0.5
  echo "Error: the pixel is not armed 100 ps before the photon"
  quit 1
end
