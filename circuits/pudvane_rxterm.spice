* pudvane_rxterm: 100 ohm termination and input test mux
.subckt pudvane_rxterm vdd vss padp padn inp inn vcm test_en

* termination, 50 ohm each side to the centre tap
* w=3 l=3.05: 48.2 ohm per square over 2.94 um effective width
XRTP padp vcm sky130_fd_pr__res_generic_po w=3 l=3.05
XRTN padn vcm sky130_fd_pr__res_generic_po w=3 l=3.05

* test_en inverter
* two series NMOS and two shunt PMOS gates, about 0.1 pF. test_en is static, so edge rate does not matter
XMIN test_en_b test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* series gates, on while test_en is low
* The NMOS carries the signal because vcm is only 0.20 to 0.89 V. W=28 L=0.15 keeps its
* on-resistance under 100 ohm at ff_hot. Its shared drain strip faces the preamp input.
XMSNP inp test_en_b padp vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XMSNN inn test_en_b padn vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
* The PMOS conducts only near ff_hot, where vcm comes close to its threshold. W=4 keeps its load small
XMSPP inp test_en padp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN inn test_en padn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shunt gates, on while test_en is high
* W=2 NMOS: only DC and a 250 fF gate load to hold, a few kohm is enough
XMHNP inp test_en vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHNN inn test_en vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=1 PMOS: minimum useful width, it rarely conducts at these common modes
XMHPP inp test_en_b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHPN inn test_en_b vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pudvane_rxterm
