*ng_script
*------------------------------------------------------------------------------
* vgw.cmd              Largest gate-to-well voltage over the last transient
*------------------------------------------------------------------------------
* Sourced after a transient; leaves vgw (V) in the current plot. Probe pixel-level nets alone:
* signoff does not rename a probe of the extracted core's inner nets (v(xpix.xcore.xnw.n7)) in
* a sourced file to its extracted name, so such a probe voids the run. The logic blocks' inner
* gates swing between the same rails as the nets below, so they add no larger figure.

*---- terms: gate against well or substrate -----------------------------------
* MP1: gate anode, well nw
set vgw_terms = ( v(xpix.nw)-v(anode) )
* tap switches and shifter PMOS, wells on n7: |V(nw)| stands in (nw is n7 at code 7)
set vgw_terms = ( $vgw_terms v(xpix.nw) )
* PMOS with the well on VDD
set vgw_terms = ( $vgw_terms v(vdd)-v(xpix.qg) v(vdd)-v(xpix.armed) v(vdd)-v(xpix.keep) )
set vgw_terms = ( $vgw_terms v(vdd)-v(xpix.aqb) v(vdd)-v(xpix.rstb) v(vdd)-v(xpix.det) )
set vgw_terms = ( $vgw_terms v(vdd)-v(xpix.rst) v(vdd)-v(xpix.rsn) v(vdd)-v(dout) v(vdd)-v(t0) )
* NMOS on the substrate
set vgw_terms = ( $vgw_terms v(anode) v(xpix.qg) v(xpix.armed) v(xpix.keep) v(xpix.rsn) )
set vgw_terms = ( $vgw_terms v(xpix.aqb) v(xpix.det) v(xpix.rst) v(dout) )

*---- largest magnitude -------------------------------------------------------
let vgw = 0
foreach vgw_term $vgw_terms
  let vgw_l = vecmax(abs($vgw_term))
  if vgw_l > vgw
    let vgw = vgw_l
  end
end
