* two extracted-style blocks, the second with a garbled capacitor
.subckt block a b vss
Cw0 a b 2e-15
Cw1 a vss 1.5f
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends block
.subckt other a vss
Cw0 a vss 7f
.ends other
.subckt broken a vss
Cw0 a vss lots
.ends broken
