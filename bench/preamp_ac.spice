* Pudvane preamp AC gain at one trim code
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

* 50 ohm sources, 10 nF coupling
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac -0.5
Rsp srcp coup 50
Rsn srcn coun 50
Csp coup padp 10n
Csn coun padn 10n

* clock held low, latch in precharge
Vck clkin 0 {vdd}
Xck clkin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* trim code through the logic's buffers, mid code unless --at code=N
.param code=16
Vc0 codein0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vc1 codein1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 codein2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 codein3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 codein4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Xb0 codein0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xb1 codein1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb2 codein2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb3 codein3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xb4 codein4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2

Xdut vdd vss padp padn ibias clk vss code0 code1 code2 code3 code4 dout doutb pudvane_slicer

* decision loads
Xff clk dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
Xbf doutb vss vss vdd vdd qb sky130_fd_sc_hd__buf_2
Cdout dout vss 10f
Cdoutb doutb vss 10f

.control
set num_threads=1
save xdut.inp xdut.inn xdut.outp xdut.outn
ac dec 40 100k 10G
let gain = db((v(xdut.outp) - v(xdut.outn)) / (v(xdut.inp) - v(xdut.inn)))
* The grid has no point at 250 MHz and min does not interpolate at its ends, so the
* band's last point is read on its own.
meas ac gain_1m find gain at=1e6
meas ac gain_250m find gain at=250e6
meas ac gain_min min gain from=1e6 to=250e6
meas ac gain_max max gain from=100e3 to=10e9
let gain_min_db = gain_min
if gain_250m lt gain_min
  let gain_min_db = gain_250m
end
let peaking_db = gain_max - gain_1m
print gain_min_db peaking_db
.endc
.end
