* ---------------------------------------------------------------------------
* lshift.spice: power-good shifter into the tester domain
* ---------------------------------------------------------------------------

.subckt lshift vout pg vddio pg_t vss

* ---------------------------------------------------------------------------
* Complement in the vout domain
* ---------------------------------------------------------------------------
xmi1   pgn  pg   vout  vout  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2   pgn  pg   vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Cross-coupled stage at vddio
* ---------------------------------------------------------------------------
* pull-downs driven from about 1.0 V, so lvt and wide
xm1    na   pg   vss   vss    sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2    nb   pgn  vss   vss    sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak loads, na side stronger
xm3    na   nb   vddio vddio  sky130_fd_pr__pfet_01v8  w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm4    nb   na   vddio vddio  sky130_fd_pr__pfet_01v8  w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold nb low while na is high. With vout at 0 V both pull-downs are off,
* and this keeper gives the latch its low state when vddio rises.
xm5    nb   na   vss   vss    sky130_fd_pr__nfet_01v8      w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1    na   vddio  sky130_fd_pr__cap_mim_m3_1  w=4 l=4

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
* At L 0.15 the off pull-up leaked 28 nA into xm7 (ff, 70 C, 1.95 V).
* L 0.5 cuts that under 0.3 nA and still rises in 1.4 to 3.2 ns.
xm6    pg_t na   vddio vddio  sky130_fd_pr__pfet_01v8  w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7    pg_t na   vss   vss    sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* While vddio rises below the nfet threshold, pg_t sees only xm6's junction
* and both gate overlaps, all tied to vddio or na, and followed vddio to
* 0.51 V. This capacitor to vss holds it under 20 mV.
xcl    pg_t vss   sky130_fd_pr__cap_mim_m3_1  w=4 l=4

.ends lshift
