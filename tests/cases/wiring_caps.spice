* a small extracted-style netlist for the wiring-capacitance script
.subckt block a b c vss
Cw0 a b 2e-15
Cw1 a vss 1.5f
Cw2 c vss 0.5e-15
XM1 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends block
