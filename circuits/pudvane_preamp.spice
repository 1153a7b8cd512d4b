* Pudvane preamplifier, complementary active-inductor load with gain boost

.subckt pudvane_preamp vdd vss inp inn outp outn gp gn vbp vbn vbg

* input pair and tail
* 12.5x mirror of the 40 uA vbp diode, finger for finger. L=1 halves the channel-length error
* against the diode, which sees 1 V more than the tail's 0.26 V, and so steadies the follower share.
XM9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=1 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
* gm1/Id near 13 at 240 uA. Each drain micron adds about 0.5 fF to its output, so a wider pair
* buys no gain at 250 MHz. L=0.35 for matching (63 um2)
XM1 outn inp tail tail sky130_fd_pr__pfet_01v8 w=180 l=0.35 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XM2 outp inn tail tail sky130_fd_pr__pfet_01v8 w=180 l=0.35 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8

* follower loads, wells on their sources
* L=0.15 for its lower threshold, which buys the input pair its Vsd. W=7 keeps gm4/Id near 8.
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
* 1.5x of the vbg diode, about 29 uA. vbg comes from the PMOS side like the tail, so the boost
* current falls with the follower current at ss_cold and gm2L/gm4 stays within 0.66 to 0.77.
XM12 boost vbg vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* output bleeds
* Each takes about 175 uA of the input pair's current, so the follower carries only about 50 uA.
XMB1 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMB2 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

.ends pudvane_preamp
