* extracted-style netlist of the preamp: renumbered devices, split fingers, a shorted dummy
.subckt pudvane_preamp vdd vss inp inn outp outn gp gn vbp vbn vbg
X0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 outn inp tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X99 tail tail tail tail sky130_fd_pr__pfet_01v8 w=1 l=0.35
X2 tail inp outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 outp inn tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 tail inn outp vdd sky130_fd_pr__pfet_01v8
+ w=1 l=0.15
X5 vss gp outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X6 vss gn outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X8 gn gn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X9 gp gn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X10 gn gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X11 gp vbg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X12 gn vbg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X13 outp outn boost vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X14 outn outp boost vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X15 boost vbg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X16 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X17 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
