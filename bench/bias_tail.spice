* Pudvane bias, preamp tail margin at the replica's vcm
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

* 50 ohm sources, 10 nF coupling, no signal
Rsp padp coup 50
Rsn padn coun 50
Csp coup 0 10n
Csn coun 0 10n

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

Xdut vdd vss padp padn ibias clk vss code0 code1 code2 code3 code4 dout doutb pudvane_slicer

* decision loads
Xff clk dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
Xbf doutb vss vss vdd vdd qb sky130_fd_sc_hd__buf_2
Cdout dout vss 10f
Cdoutb doutb vss 10f

.control
set num_threads=1
op

* The bias block may be extracted, so its figures are read from nets and the tail from
* the preamp's own schematic device.
let vcm_v = v(xdut.vcm)
let vbp_v = v(xdut.vbp)
let vbn_v = v(xdut.vbn)
let vbg_v = v(xdut.vbg)
let rcm_drop_v = v(vdd) - v(xdut.xbias.cmtop)
let tail_sd_v = v(vdd) - v(xdut.xpre.tail)
let tail_ua = 1e6 * abs(@m.xdut.xpre.xm9.msky130_fd_pr__pfet_01v8[id])
let tail_margin_mv = 1e3 * (abs(@m.xdut.xpre.xm9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpre.xm9.msky130_fd_pr__pfet_01v8[vdsat]))
print vcm_v vbp_v vbn_v vbg_v rcm_drop_v tail_sd_v tail_ua tail_margin_mv
.endc
.end
