* Pudvane preamp operating point and saturation margins
* The leaf blocks are placed here so that the table names the preamp's own devices.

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
op
print v(vcm) v(xpre.tail) v(outp) v(outn) v(gp) v(gn) v(xpre.boost)

* saturation margin, |Vds| - |Vdsat|, and the least of them
let margin_xm9_mv = 1e3 * (abs(@m.xpre.xm9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm9.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_xm1_mv = 1e3 * (abs(@m.xpre.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_xm2_mv = 1e3 * (abs(@m.xpre.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm2.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_xm3_mv = 1e3 * (abs(@m.xpre.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_xm4_mv = 1e3 * (abs(@m.xpre.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_xm5_mv = 1e3 * (abs(@m.xpre.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm5.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_xm6_mv = 1e3 * (abs(@m.xpre.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_xm7_mv = 1e3 * (abs(@m.xpre.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm7.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_xm8_mv = 1e3 * (abs(@m.xpre.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpre.xm8.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_xm10_mv = 1e3 * (abs(@m.xpre.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xm11_mv = 1e3 * (abs(@m.xpre.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xm1l_mv = 1e3 * (abs(@m.xpre.xm1l.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xm1l.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xm2l_mv = 1e3 * (abs(@m.xpre.xm2l.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xm2l.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xm12_mv = 1e3 * (abs(@m.xpre.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xm12.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xmb1_mv = 1e3 * (abs(@m.xpre.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xmb1.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xmb2_mv = 1e3 * (abs(@m.xpre.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpre.xmb2.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_min_mv = margin_xm9_mv
let margin_min_mv = (margin_min_mv + margin_xm1_mv - abs(margin_min_mv - margin_xm1_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xm2_mv - abs(margin_min_mv - margin_xm2_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xm3_mv - abs(margin_min_mv - margin_xm3_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xm4_mv - abs(margin_min_mv - margin_xm4_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xm5_mv - abs(margin_min_mv - margin_xm5_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xm6_mv - abs(margin_min_mv - margin_xm6_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xm7_mv - abs(margin_min_mv - margin_xm7_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xm8_mv - abs(margin_min_mv - margin_xm8_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xm10_mv - abs(margin_min_mv - margin_xm10_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xm11_mv - abs(margin_min_mv - margin_xm11_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xm1l_mv - abs(margin_min_mv - margin_xm1l_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xm2l_mv - abs(margin_min_mv - margin_xm2l_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xm12_mv - abs(margin_min_mv - margin_xm12_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xmb1_mv - abs(margin_min_mv - margin_xmb1_mv)) / 2
let margin_min_mv = (margin_min_mv + margin_xmb2_mv - abs(margin_min_mv - margin_xmb2_mv)) / 2
print margin_min_mv margin_xm9_mv margin_xm1_mv margin_xm2_mv margin_xm3_mv margin_xm4_mv margin_xm5_mv margin_xm6_mv margin_xm7_mv margin_xm8_mv margin_xm10_mv margin_xm11_mv margin_xm1l_mv margin_xm2l_mv margin_xm12_mv margin_xmb1_mv margin_xmb2_mv
.endc
.end
