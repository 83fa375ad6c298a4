* vq_quench: active-quench path (R7, R11, R14).
* MP2 (gate qg) starts the quench; MP4 (gate armed, one stage later) carries most of it; both
* in series with MP3 (gate aqb, VDD side), static during an event, so its width costs no qg load.
* Ports: anode qg armed aqb aq_en vdd
.subckt vq_quench anode qg armed aqb aq_en vdd
* MP3: series switch, ~2x (MP2 + MP4)
XMP3 x aqb vdd vdd sg13_lv_pmos w=30u l=0.13u ng=12
* MP2: light, on qg (~5 fF): starts the quench until armed falls
XMP2 anode qg x vdd sg13_lv_pmos w=3u l=0.13u ng=2
* MP4: bulk of the quench width, off qg
XMP4 anode armed x vdd sg13_lv_pmos w=10.5u l=0.13u ng=6
* MPX: x at VDD in PQ mode (aq_en low): no net charge from the anode (R14).
* ~0.1 uA: a small offset on MN4's recovery; x charges in ~300 ns.
XMPX x aq_en vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
.ends vq_quench
