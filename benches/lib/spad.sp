*------------------------------------------------------------------------------
* spad.sp              Behavioural bench SPAD with a photon trigger
*------------------------------------------------------------------------------
.subckt spad k a trig cj=100f vbd=10 rav=2k ilatch=50u ileak=0 tlat=2p

*---- junction ----------------------------------------------------------------
Cj k a {cj}

*---- excess bias across the avalanche branch ---------------------------------
Bex ex 0 V = V(k,a) - {vbd}
Rex ex 0 1e9

*---- latch state s: avalanche above 0.5 --------------------------------------
* Set while trig is high and the excess can carry more than ilatch through rav; held while it
* can. The target's floor of 1e-12 keeps s off denormal values over long idle runs, which
* stopped them with 'timestep too small'.
Bs 0 s I = 1e-15 * (1e-12 + 0.5*(1 + tanh((max(V(trig), V(s)) - 0.5)/0.02)) * 0.5*(1 + tanh((V(ex) - {ilatch}*{rav})/0.002)) - V(s)) / {tlat}
Cs s 0 1f
Rs s 0 1e15

*---- avalanche branch --------------------------------------------------------
* V(ex) floored at 0, so that a discharged junction carries no reverse current
Bav k a I = V(s) * 0.5*(V(ex) + sqrt(V(ex)*V(ex) + 1e-6)) / {rav}

*---- charge through the junction: q in fC, on 1 fF ---------------------------
Bq 0 q I = 1e-15 * 1e15 * V(s) * 0.5*(V(ex) + sqrt(V(ex)*V(ex) + 1e-6)) / {rav}
Cq q 0 1e-15
Rq q 0 1e18

*---- leakage -----------------------------------------------------------------
Ileak k a {ileak}
.ends spad
