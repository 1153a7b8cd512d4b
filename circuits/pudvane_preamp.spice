* Pudvane preamplifier, complementary active-inductor load with gain boost

.subckt pudvane_preamp vdd vss inp inn outp outn gp gn vbp vbn vbg

* input pair and tail
* 10x mirror of the 40 uA vbp diode, L=0.5 so the tail keeps its current with 0.2 V across it
XM9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=20 ad=60.9 as=60.9 pd=216 ps=216
* moderate inversion for gm1/Id near 13, L=0.35 for matching (49 um2)
XM1 outn inp tail tail sky130_fd_pr__pfet_01v8 w=140 l=0.35 nf=14 ad=21.8 as=21.8 pd=79.3 ps=79.3
XM2 outp inn tail tail sky130_fd_pr__pfet_01v8 w=140 l=0.35 nf=14 ad=21.8 as=21.8 pd=79.3 ps=79.3

* follower loads, wells on their sources
* L=0.15 for its lower threshold, which buys the input pair its Vsd. W=7 keeps gm4/Id near 8,
* so that the DAC's share of the follower current moves gm4, and the boost loop, less.
XM3 vss gp outp outp sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.52 as=1.52 pd=6.12 ps=6.12
XM4 vss gn outn outn sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.52 as=1.52 pd=6.12 ps=6.12

* gate network
* diodes sized for Vsg5 about 0.3 V above Vsg4, 20 um2 for matching
XM5 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=10.6 ps=10.6
XM6 gn gn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=10.6 ps=10.6
* cross pair at 0.65 of the diodes, which sets gm7/gm5
XM7 gp gn vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=2 nf=1 ad=1.88 as=1.88 pd=7.08 ps=7.08
XM8 gn gp vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=2 nf=1 ad=1.88 as=1.88 pd=7.08 ps=7.08
* 2x mirror of the vbg diode, 1 uA per square so it saturates near 0.1 V at ss_cold
* 160 um2 each because their mismatch reaches the input with a gain near 1
XM10 gp vbg vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=13 as=13 pd=47.6 ps=47.6
XM11 gn vbg vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=13 as=13 pd=47.6 ps=47.6

* gain-boost pair on its own tail
* its own tail fixes its current, so gm2L/gm4 stays near 0.7 at every output common mode
XM1L outp outn boost vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=2 ad=2.61 as=2.61 pd=9.87 ps=9.87
XM2L outn outp boost vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 nf=2 ad=2.61 as=2.61 pd=9.87 ps=9.87
* 29 uA from the 4/1 vbn diode
XM12 boost vbn vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=1 nf=1 ad=1.62 as=1.62 pd=6.18 ps=6.18

* output bleeds
* Each takes about 90 uA of the input pair's current, so the follower carries only about gm1/5 worth.
XMB1 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=1 nf=2 ad=3.59 as=3.59 pd=13.2 ps=13.2
XMB2 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=1 nf=2 ad=3.59 as=3.59 pd=13.2 ps=13.2

* wire loads
Ctail tail vss 8f
Coutp outp vss 6f
Coutn outn vss 6f
Cgp gp vss 3f
Cgn gn vss 3f
Cboost boost vss 2f
Cinp inp vss 4f
Cinn inn vss 4f

.ends pudvane_preamp
