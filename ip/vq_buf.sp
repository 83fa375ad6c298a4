* vq_buf: detector output buffer. A light first inverter on qg gives det (high on a
* detection, to vq_mono and the next stage); two more inverters give dout, of det's polarity,
* for a 20 fF load.
* Ports: qg det dout vdd vss
.subckt vq_buf qg det dout vdd vss
* Stage 1, qg -> det. Its gate area (0.3 + 0.6 um x 0.13 um, about 2 fF with overlap) is
* all that the buffer adds to the 30 fF qg budget beside MP2 (R7). P/N = 2 puts the switching
* point near VDD/2, so the idle qg droop (<= 50 mV, R1) is far from it.
XMN1 det qg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP1 det qg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* Stage 2, det -> dn. About 3x stage 1: det also drives vq_mono (about 2 fF), so its load
* stays near 4 fF and det's edges stay under 50 ps for the monostable's trigger.
XMN2 dn det vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP2 dn det vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* Stage 3, dn -> dout. Sized for 20 fF of load at about 40 ps edges at ss_cold, so that
* dout's high (>= 1 ns) and low (>= 0.3 ns) phases keep their width into the counter (R10).
XMN3 dout dn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP3 dout dn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
.ends vq_buf
