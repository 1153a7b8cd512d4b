* Pudvane preamp hysteresis, slow triangle up and down
* The leaf blocks are placed here rather than the slicer so that the sources can follow vcm.

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias 20u

* front end, as in the slicer
Xterm vdd vss padp padn inp inn vcm vss pudvane_rxterm
Xbias vdd vss ibias vbp vbn vbg vcm pudvane_bias
Xpre vdd vss inp inn outp outn gp gn vbp vbn vbg pudvane_preamp
Xdac vdd vss gp gn vbg vss code0 code1 code2 code3 code4 pudvane_trimdac
Xlatch vdd vss outp outn clk dout doutb pudvane_latch

* 50 ohm sources riding on vcm
* They are DC coupled because a 10 nF coupling capacitor into 100 ohm would high-pass a 100 kHz triangle.
* The triangle is +/-50 mV at the sources and +/-25 mV at the preamp input, 5 us each way. That is
* the range that test mode reaches over the 32 codes (the trim span plus 3 sigma of offset).
Vtri tri 0 pwl(0 -50m 5u 50m 10u -50m)
Esp srcp 0 vol='v(vcm) + v(tri)/2'
Esn srcn 0 vol='v(vcm) - v(tri)/2'
Rsp srcp padp 50
Rsn srcn padn 50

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
save inp inn outp outn
tran 2n 10u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)

* input at five output levels on the way up and on the way down
meas tran input_up find vin when vout=0 rise=1
meas tran input_down find vin when vout=0 fall=1
meas tran low_up find vin when vout=-0.12 rise=1
meas tran low_down find vin when vout=-0.12 fall=1
meas tran mid_low_up find vin when vout=-0.06 rise=1
meas tran mid_low_down find vin when vout=-0.06 fall=1
meas tran mid_high_up find vin when vout=0.06 rise=1
meas tran mid_high_down find vin when vout=0.06 fall=1
meas tran high_up find vin when vout=0.12 rise=1
meas tran high_down find vin when vout=0.12 fall=1

* batch mode keeps no vectors of .meas cards, so the widest gap is taken here
let gaps = vector(5)
let gaps[0] = abs(input_up - input_down)
let gaps[1] = abs(low_up - low_down)
let gaps[2] = abs(mid_low_up - mid_low_down)
let gaps[3] = abs(mid_high_up - mid_high_down)
let gaps[4] = abs(high_up - high_down)
let hysteresis_mv = 1e3 * vecmax(gaps)
let offset_mid_mv = 1e3 * (input_up + input_down) / 2
let swing_mv = 1e3 * (vecmax(vout) - vecmin(vout))
print hysteresis_mv offset_mid_mv swing_mv
.endc
.end
