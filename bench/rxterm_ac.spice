* Pudvane termination and test mux, normal and test mode
.include circuits/pudvane_slicer.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias 20u

* 50 ohm sources, 10 nF coupling
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac -0.5
Rsp srcp coup 50
Rsn srcn coun 50
Csp coup padp 10n
Csn coun padn 10n

* test_en through a logic buffer, low for normal mode
Vtest testin 0 0
Xbt testin vss vss vdd vdd test_en sky130_fd_sc_hd__buf_2

* clock held low
Vck clkin 0 {vdd}
Xck clkin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* mid code 16 through the logic's buffers
Vone one 0 {vdd}
Xb0 vss vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xb1 vss vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb2 vss vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb3 vss vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xb4 one vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2

Xdut vdd vss padp padn ibias clk test_en code0 code1 code2 code3 code4 dout doutb pudvane_slicer

* decision loads
Xff clk dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
Xbf doutb vss vss vdd vdd qb sky130_fd_sc_hd__buf_2
Cdout dout vss 10f
Cdoutb doutb vss 10f

.control
set num_threads=1

* normal mode
* The series gates carry no DC, so gds at zero Vds is their on-conductance.
op
let vddval = v(vdd)
let ron_ohm = 1 / (@m.xdut.xterm.xmsnp.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xterm.xmspp.msky130_fd_pr__pfet_01v8[gds])
print ron_ohm

save srcp coup padp padn xdut.inp xdut.inn
ac dec 40 1meg 30g
let zdiff = mag((v(padp) - v(padn)) / ((v(srcp) - v(coup)) / 50))
let pass = db((v(xdut.inp) - v(xdut.inn)) / (v(padp) - v(padn)))
meas ac zterm_ohm find zdiff at=100e6
meas ac pass_250m find pass at=250e6
let loss_db = -pass_250m
let passn = pass - pass[0]
meas ac pass_corner when passn=-3
let bandwidth_ghz = pass_corner / 1e9
print loss_db bandwidth_ghz

* test mode, one pad driven so that the netlist's symmetry does not cancel the feedthrough
alter vtest dc = op1.vddval
alter vsn ac = 0
save all
op
let shunt_ohm = 1 / (@m.xdut.xterm.xmhnp.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xterm.xmhpp.msky130_fd_pr__pfet_01v8[gds])
print shunt_ohm
save padp padn xdut.inp xdut.inn
ac lin 1 250meg 250meg
let isolation_db = -db((v(xdut.inp) - v(xdut.inn)) / (v(padp) - v(padn)))
print isolation_db
.endc
.end
