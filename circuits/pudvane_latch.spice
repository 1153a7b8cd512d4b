* Pudvane StrongARM latch with NAND SR output latch
.subckt pudvane_latch vdd vss inp inn clk dout doutb

* clock buffer
* Both stages are skewed toward the evaluating edge (ckb falling, ck rising), because
* that edge is in the clock-to-output path and the precharge edge has half a period.
XMB1N ckb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls ckb down fast, small clk pin load
XMB1P ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge edge only, brings precharge under 0.55 ns at ss_cold
XMB2N ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge edge only
XMB2P ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives tail and precharge gates on the evaluating edge

* tail
XMT tail ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as wide as both sides of the pair, keeps the pair sources near vss

* input pair, two fingers a side for a common-centroid layout
XM1A fp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4/0.15 a side sets the offset, below the 2/0.15 budget
XM1B fp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second finger of the inp side
XM2A fn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4/0.15 a side sets the offset, below the 2/0.15 budget
XM2B fn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second finger of the inn side

* cross-coupled pairs
XM3 setb resetb fp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regeneration, the fastest width tried with this tail
XM4 resetb setb fn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regeneration, the fastest width tried with this tail
XM5 setb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing output, light load on the outputs
XM6 resetb setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing output, light load on the outputs

* precharge
XM7 setb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets setb well inside half a period at ss_cold
XM8 resetb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets resetb well inside half a period at ss_cold
XM9 fp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears fp so that no charge is left from the last decision
XM10 fn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears fn so that no charge is left from the last decision

* NAND SR latch
* The StrongARM outputs drive the bottom NMOS of each stack, whose drain sits at vss in
* either state, so their load does not depend on the stored bit. The input PMOS is kept
* at 1 um because its Miller charge from q or qb makes the latch favour its last
* decision, by about 1 mV at 1 um and 2.3 mV at 2 um.
XMS1P q setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets q, limited by the hysteresis above
XMS2P q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holding device, small so that it barely fights a set
XMS1N sq setb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack pull-down, wider stacks tried were slower
XMS2N q qb sq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack pull-down, wider stacks tried were slower
XMR1P qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets qb, limited by the hysteresis above
XMR2P qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holding device, small so that it barely fights a reset
XMR1N sqb resetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack pull-down, wider stacks tried were slower
XMR2N qb q sqb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack pull-down, wider stacks tried were slower

* output inverters
XMO1N dout qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a flip-flop and 10 fF of wire
XMO1P dout qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges, larger loaded qb
XMO2N doutb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the dout inverter, keeps q and qb loaded alike
XMO2P doutb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the dout inverter, keeps q and qb loaded alike

* estimated wire loads
Cwckb ckb vss 1f
Cwck ck vss 3f
Cwtail tail vss 1f
Cwfp fp vss 0.5f
Cwfn fn vss 0.5f
Cwsetb setb vss 1.5f
Cwresetb resetb vss 1.5f
Cwq q vss 1f
Cwqb qb vss 1f
.ends
