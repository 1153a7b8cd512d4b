* Pudvane StrongARM latch with NAND SR output latch
.subckt pudvane_latch vdd vss inp inn clk dout doutb

* clock buffer
* Both stages are skewed toward the evaluating edge (ckb falling, ck rising), because
* that edge is in the clock-to-output path and the precharge edge has half a period.
XMB1N ckb clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls ckb down fast against the wider second stage
XMB1P ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge edge only, brings precharge under 0.55 ns at ss_cold
XMB2N ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge edge only
XMB2P ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives tail, precharge gates and the ck wiring, drawn as four 3 um devices

* tail
XMT tail ck vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as wide as both sides of the pair, drawn as four 3 um devices

* input pair, two fingers a side for a common-centroid layout
XM1A fp inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6/0.15 a side, wider than the offset needs, for the drawn wiring at ss_cold
XM1B fp inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second finger of the inp side
XM2A fn inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 6/0.15 a side, wider than the offset needs, for the drawn wiring at ss_cold
XM2B fn inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second finger of the inn side

* cross-coupled pairs
XM3 setb resetb fp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration against the drawn setb and resetb wiring
XM4 resetb setb fn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration against the drawn setb and resetb wiring
XM5 setb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing output, light load on the outputs
XM6 resetb setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing output, light load on the outputs

* precharge
* A slow precharge of fp and fn reaches the inputs through the pair's gate-drain
* capacitance with the sign of the last decision. With the drawn wiring and 0.5 um
* here, the input at the next edge was still off by about 3 mV.
XM7 setb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets setb and its wiring inside half a period at ss_cold
XM8 resetb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets resetb and its wiring inside half a period at ss_cold
XM9 fp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clears fp and its wiring well before the next edge, see above
XM10 fn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clears fn and its wiring well before the next edge, see above

* NAND SR latch
* The StrongARM outputs drive the bottom NMOS of each stack, whose drain sits at vss in
* either state, so their load does not depend on the stored bit. The input PMOS is kept
* small because its Miller charge from q or qb makes the latch favour its last
* decision, by about 1 mV at 1 um and 2.3 mV at 2 um in the schematic. The drawn
* q and qb wiring needs 2 um, and the wiring on setb and resetb dilutes that charge.
XMS1P q setb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets q through its wiring, see the hysteresis above
XMS2P q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holding device, small so that it barely fights a set
XMS1N sq setb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack pull-down, 2 um for the drawn q and qb wiring
XMS2N q qb sq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack pull-down, 2 um for the drawn q and qb wiring
XMR1P qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets qb through its wiring, see the hysteresis above
XMR2P qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holding device, small so that it barely fights a reset
XMR1N sqb resetb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack pull-down, 2 um for the drawn q and qb wiring
XMR2N qb q sqb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack pull-down, 2 um for the drawn q and qb wiring

* output inverters
XMO1N dout qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a flip-flop and 10 fF of wire
XMO1P dout qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges, larger loaded qb
XMO2N doutb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the dout inverter, keeps q and qb loaded alike
XMO2P doutb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the dout inverter, keeps q and qb loaded alike

.ends
