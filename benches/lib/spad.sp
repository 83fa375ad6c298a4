* Bench SPAD: a behavioural single-photon avalanche diode for the Vilqar benches.
* Bench equipment, not IP. Ports: k (cathode), a (anode), trig (photon trigger, 0/1 V).
*
* Model (architecture.md, "Bench SPAD"):
*   cj      junction capacitance K-A, 100 fF
*   branch  K - vbd - rav - A, conducting while the latch state s is on:
*             i_av = s * max(V(k,a) - vbd, 0) / rav
*   latch   s is set while trig is high and the excess bias V(k,a) - vbd can carry more
*           than ilatch through rav; it holds while that stays true and clears once the
*           branch could carry less than ilatch (excess < ilatch * rav = 0.1 V).
*           ds/dt = (target - s) / tlat, with smooth (tanh) switching; the target's floor of
*           1e-12 keeps s off denormal values over long idle runs ('timestep too small').
*   onset   the avalanche starts when s crosses 0.5 (v(x.s) in a bench)
*   charge  v(x.q) is the charge through the branch, in fC (integrated on 1 fF)
*   leakage ileak flows from K into the anode (0 or 1 nA in the benches)
.subckt spad k a trig cj=100f vbd=10 rav=2k ilatch=50u ileak=0 tlat=2p
Cj k a {cj}
* excess bias across the avalanche branch
Bex ex 0 V = V(k,a) - {vbd}
Rex ex 0 1e9
* latch state: on when (trig or already latched) and the excess can carry ilatch
Bs 0 s I = 1e-15 * (1e-12 + 0.5*(1 + tanh((max(V(trig), V(s)) - 0.5)/0.02)) * 0.5*(1 + tanh((V(ex) - {ilatch}*{rav})/0.002)) - V(s)) / {tlat}
Cs s 0 1f
Rs s 0 1e15
* avalanche branch (V(ex) floored at 0 so that a discharged junction carries no reverse current)
Bav k a I = V(s) * 0.5*(V(ex) + sqrt(V(ex)*V(ex) + 1e-6)) / {rav}
* charge counter in fC
Bq 0 q I = 1e-15 * 1e15 * V(s) * 0.5*(V(ex) + sqrt(V(ex)*V(ex) + 1e-6)) / {rav}
Cq q 0 1e-15
Rq q 0 1e18
Ileak k a {ileak}
.ends spad
