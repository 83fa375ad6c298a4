* vq_det: the detection inverter. A ratioed inverter with a low switching point VM: a wide
* NMOS (MN1) against a long, narrow PMOS (MP1) in its own n-well nw, which vq_nwbias trims
* above VDD. MPU restores qg while rstb is low during reset.
* Ports: anode qg rstb nw vdd vss
*
* Sizing (VM budget row and R6; figures from design/tables/vm_corners.txt):
* - In this kit the short-channel NMOS threshold is raised by the halo implant: at L = 0.13 um
*   and VGS = 0.3 V an NMOS carries about 75x less current per square than at L = 0.5 um.
*   With L = 0.13 um even W = 6 um against MP1 at L = 4 um leaves VM at about 405 mV at
*   sf_cold, beyond the VM budget (<= 285 mV at sf_cold, code 7). MN1 therefore uses
*   L = 0.5 um, which lowers VM by ~110 mV and also gives W*L = 3 um^2 (VM sigma budget).
* - The lower end of VM (ff_hot, fs_hot, ~110 to 120 mV) is set by the idle droop budget
*   (qg within 50 mV of VDD with the anode up to 20 mV): MN1's leakage at VGS ~ 0 against
*   MP1's linear conductance. A wider MN1 or a weaker MP1 lowers VM at sf_cold but raises the
*   ff_hot droop past 50 mV; W = 6 um in 2 fingers of 3 um (wider fingers have a slightly
*   lower threshold than 1 um fingers) is the balance.
.subckt vq_det anode qg rstb nw vdd vss
* MN1: detection NMOS, W 6 um, L 0.5 um, 2 fingers. VM 284 mV at sf_cold code 7 (budget
* <= 285 mV); ff_hot droop 25 mV with the anode at 0 (43 mV at 20 mV, budget 50 mV);
* W*L = 3 um^2 for the VM sigma budget (<= 8 mV; A_VT 3.9 mV um gives ~2.3 mV on MN1).
XMN1 qg anode vss vss sg13_lv_nmos w=6u l=0.5u ng=2
* MP1: load PMOS, minimum width, L 4 um (architecture: W 0.15 um, L <= 4 um); body on nw so
* the well trim raises |Vtp| and lowers VM by the 2 to 7 mV fine step (R6).
XMP1 qg anode vdd nw sg13_lv_pmos w=0.15u l=4u ng=1
* MPU: reset pull-up, gate rstb. 0.5 um restores the 30 fF qg budget in ~0.2 ns with the
* anode below VM (reset <= 1 ns at vctl = VDD, R3) and adds < 1 fF of drain to qg (R7).
* Its body is VDD: it sits in the ordinary n-well, not in MP1's trimmed one.
XMPU qg rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends vq_det
