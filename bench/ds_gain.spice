* Pudvane preamp gain against frequency at mid code, for the datasheet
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
save xdut.inp xdut.inn xdut.outp xdut.outn
ac dec 40 1e6 10e9
let gain = db((v(xdut.outp) - v(xdut.outn)) / (v(xdut.inp) - v(xdut.inn)))
wrdata gain.txt gain
meas ac gain_1m find gain at=1e6
meas ac gain_250m find gain at=250e6
meas ac gain_max max gain from=1e6 to=10e9
let corner = gain_1m - 3
meas ac f3db when gain=$&corner fall=last
let gain_1m_db = gain_1m
let gain_250m_db = gain_250m
let peaking_db = gain_max - gain_1m
let bandwidth_mhz = f3db / 1e6
print gain_1m_db gain_250m_db peaking_db bandwidth_mhz
.endc
.end
