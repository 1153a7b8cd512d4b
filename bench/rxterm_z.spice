* Pudvane termination impedance and leg balance, normal mode
.include circuits/pudvane_rxterm.spice
.include circuits/pudvane_bias.spice
.include circuits/pudvane_preamp.spice
.include circuits/pudvane_trimdac.spice
.include circuits/pudvane_latch.spice
.include circuits/pudvane_slicer.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias 20u

* Pads driven by equal and opposite AC currents, so that each leg carries exactly the
* drive and the pads keep the centre tap's DC level.
Ip 0 padp dc 0 ac 1m
In padn 0 dc 0 ac 1m

* clock held low, latch in precharge
Vck clkin 0 {vdd}
Xck clkin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* mid code 16 through the logic's buffers
Vone one 0 {vdd}
Xb0 vss vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xb1 vss vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb2 vss vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb3 vss vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xb4 one vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2

* test_en low: normal mode
Xdut vdd vss padp padn ibias clk vss code0 code1 code2 code3 code4 dout doutb pudvane_slicer

* decision loads
Xff clk dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
Xbf doutb vss vss vdd vdd qb sky130_fd_sc_hd__buf_2
Cdout dout vss 10f
Cdoutb doutb vss 10f

.control
set num_threads=1
save padp padn xdut.vcm

* resistance at 1 MHz
ac lin 1 1meg 1meg
let zdiff_ohm = real((v(padp) - v(padn)) / 1m)
let rp_ohm = real((v(padp) - v(xdut.vcm)) / 1m)
let rn_ohm = real((v(xdut.vcm) - v(padn)) / 1m)
let balance_pct = 100 * abs(rp_ohm - rn_ohm) / (rp_ohm + rn_ohm)
print zdiff_ohm rp_ohm rn_ohm balance_pct

* return loss against 100 ohm; the linear grid holds both band edges
ac lin 250 1meg 250meg
let zdiff = (v(padp) - v(padn)) / 1m
let return_loss = -db((zdiff - 100) / (zdiff + 100))
let return_loss_db = vecmin(return_loss)
print return_loss_db
.endc
.end
