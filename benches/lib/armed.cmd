*ng_script
*------------------------------------------------------------------------------
* armed.cmd            Armed check 100 ps before the first photon
*------------------------------------------------------------------------------
* Sourced after a transient; needs tphc and vddc in the const plot. An unarmed pixel quits
* the run, so that none of its figures is printed.
let armed_t = tphc - 100p
let armed_qg = -1
let armed_rst = -1
let armed_anode = -1
meas tran armed_qg find v(xpix.qg) at=$&armed_t
meas tran armed_rst find v(xpix.rst) at=$&armed_t
meas tran armed_anode find v(anode) at=$&armed_t
if armed_qg < 0.9*vddc | armed_rst > 0.1*vddc | armed_anode > 0.05 | armed_rst < -0.5
  echo "Error: the pixel is not armed 100 ps before the photon"
  quit 1
end
