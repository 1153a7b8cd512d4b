* Pudvane preamp loop ratios from DC conductances and device gm
* The leaf blocks are placed here because the test currents go into gp and gn.

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias 20u

* front end, as in the slicer
Xterm vdd vss padp padn inp inn vcm vss pudvane_rxterm
Xbias vdd vss ibias vbp vbn vbg vcm pudvane_bias
Xpre vdd vss inp inn outp outn gp gn vbp vbn vbg pudvane_preamp
Xdac vdd vss outp outn vbn code0 code1 code2 code3 code4 pudvane_trimdac
Xlatch vdd vss outp outn clk dout doutb pudvane_latch

* 50 ohm sources, 10 nF coupling
Rsp padp coup 50
Rsn padn coun 50
Csp coup 0 10n
Csn coun 0 10n

* test currents, set to 1 uA in turn
Iop outp 0 0
Ion outn 0 0
Igp gp 0 0
Ign gn 0 0

* clock held low
Vck clkin 0 {vdd}
Xck clkin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* mid code 16
Vone one 0 {vdd}
Xb0 vss vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xb1 vss vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb2 vss vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb3 vss vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xb4 one vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2

* decision loads
Xff clk dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
Xbf doutb vss vss vdd vdd qb sky130_fd_sc_hd__buf_2
Cdout dout vss 10f
Cdoutb doutb vss 10f

.control
set num_threads=1

* operating point and device gm, kept in plot op1
op
let out_cm = (v(outp) + v(outn)) / 2
let out_dm = v(outp) - v(outn)
let gate_cm = (v(gp) + v(gn)) / 2
let gate_dm = v(gp) - v(gn)
let load_p = @m.xpre.xm1l.msky130_fd_pr__nfet_01v8[gm] / @m.xpre.xm3.msky130_fd_pr__pfet_01v8[gm]
let load_n = @m.xpre.xm2l.msky130_fd_pr__nfet_01v8[gm] / @m.xpre.xm4.msky130_fd_pr__pfet_01v8[gm]
let gate_p = @m.xpre.xm7.msky130_fd_pr__pfet_01v8[gm] / @m.xpre.xm5.msky130_fd_pr__pfet_01v8[gm]
let gate_n = @m.xpre.xm8.msky130_fd_pr__pfet_01v8[gm] / @m.xpre.xm6.msky130_fd_pr__pfet_01v8[gm]

* common-mode and differential currents at the outputs
alter Iop dc = 1e-6
alter Ion dc = 1e-6
op
let g_out_cm = 1e-6 / (op1.out_cm - (v(outp) + v(outn)) / 2)
alter Ion dc = -1e-6
op
let g_out_dm = 2e-6 / (op1.out_dm - (v(outp) - v(outn)))
alter Iop dc = 0
alter Ion dc = 0

* common-mode and differential currents at the gate nodes
alter Igp dc = 1e-6
alter Ign dc = 1e-6
op
let g_gate_cm = 1e-6 / (op1.gate_cm - (v(gp) + v(gn)) / 2)
alter Ign dc = -1e-6
op
let g_gate_dm = 2e-6 / (op1.gate_dm - (v(gp) - v(gn)))

* ratios, the larger of device and conductance readings
* The conductance reading alone runs low because gds1 counts as follower conductance. Each device
* reading is the square root of its loop gain, the product of the two halves' ratios, which is the
* ratio itself when the halves are equal and reaches one exactly where the loop does.
let device_load = sqrt(op1.load_p * op1.load_n)
let device_gate = sqrt(op1.gate_p * op1.gate_n)
let load_p = op1.load_p
let load_n = op1.load_n
let conductance_load = 1 - op3.g_out_dm / op2.g_out_cm
let conductance_gate = (op4.g_gate_cm - g_gate_dm) / (op4.g_gate_cm + g_gate_dm)
let load_ratio = (device_load + conductance_load + abs(device_load - conductance_load)) / 2
let gate_ratio = (device_gate + conductance_gate + abs(device_gate - conductance_gate)) / 2
print load_p load_n device_load conductance_load load_ratio device_gate conductance_gate gate_ratio
.endc
.end
