* Pudvane bias block, operating point and reference filter
.include circuits/pudvane_slicer.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias dc 20u ac 1

* 50 ohm sources, 10 nF coupling, no signal
Rsp padp coup 50
Rsn padn coun 50
Csp coup 0 10n
Csn coun 0 10n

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

Xdut vdd vss padp padn ibias clk vss code0 code1 code2 code3 code4 dout doutb pudvane_slicer

* decision loads
Xff clk dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
Xbf doutb vss vss vdd vdd qb sky130_fd_sc_hd__buf_2
Cdout dout vss 10f
Cdoutb doutb vss 10f

.control
set num_threads=1
op

* outputs
let vbn_v = v(xdut.vbn)
let vbp_v = v(xdut.vbp)
let vbg_v = v(xdut.vbg)
let vcm_v = v(xdut.vcm)
let rcm_drop_v = v(vdd) - v(xdut.xbias.cmtop)
print vbn_v vbp_v vbg_v vcm_v rcm_drop_v

* branch currents
let vbp_diode_ua = 1e6 * abs(@m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8[id])
let vbg_diode_ua = 1e6 * abs(@m.xdut.xbias.xmng.msky130_fd_pr__nfet_01v8[id])
let replica_ua = 1e6 * abs(@m.xdut.xbias.xmncm.msky130_fd_pr__nfet_01v8[id])
let supply_ua = 20 + vbp_diode_ua + 1e6 * abs(@m.xdut.xbias.xmpg.msky130_fd_pr__pfet_01v8[id]) + replica_ua
print vbp_diode_ua vbg_diode_ua replica_ua supply_ua

* saturation margins of the mirror outputs inside the block
let margin_vbp_mv = 1e3 * (abs(@m.xdut.xbias.xmnp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmnp1.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_vbg_mv = 1e3 * (abs(@m.xdut.xbias.xmpg.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmpg.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_replica_mv = 1e3 * (abs(@m.xdut.xbias.xmncm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmncm.msky130_fd_pr__nfet_01v8[vdsat]))
print margin_vbp_mv margin_vbg_mv margin_replica_mv

* vcm decoupling
let decap_pf = 1e12 * (@m.xdut.xbias.xmcm1.msky130_fd_pr__pfet_01v8[cgg] + @m.xdut.xbias.xmcm2.msky130_fd_pr__pfet_01v8[cgg])
print decap_pf

* ibias pin to vbn, relative to 1 kHz
save ibias xdut.vbn
ac dec 20 1k 1G
let filter = db(v(xdut.vbn) / v(ibias))
let filter = filter - filter[0]
meas ac vbn_corner when filter=-3
let vbn_filter_mhz = vbn_corner / 1e6
print vbn_filter_mhz
.endc
.end
