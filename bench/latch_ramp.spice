* Pudvane latch threshold and hysteresis, a slow input ramp up and down, clocked at 500 MHz or 1 GHz
.include circuits/pudvane_slicer.spice
.include circuits/pudvane_rxterm.spice
.include circuits/pudvane_bias.spice
.include circuits/pudvane_preamp.spice
.include circuits/pudvane_trimdac.spice
.include circuits/pudvane_latch.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias 20u

* front end at mid code 16, pads open, its own latch held in precharge, for the preamp's output
* common mode at this corner, as in latch_tcq
Xfe vdd vss padp padn ibias vss vss vss vss vss vss vdd fedout fedoutb pudvane_slicer

* clock, 50 ps edges through a kit inverter: the pin rises at half a period and then every period
.param period=2n
Vck ckin 0 pulse({vdd} 0 {period/2 - 50p} 50p 50p {period/2 - 50p} {period})
Xckbuf ckin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* differential input from -span to +span over 80 ns and back over 80 ns, 0.3 mV per clock at
* 500 MHz for the default 6 mV, behind the preamp's output impedance as in latch_tcq
* A span of 40 mV holds the latch's own offset under mismatch, at 2 mV per clock.
.param vcm={vdd-0.6}
.param span=6m
Vdm dm 0 pwl(0 {-span} 2n {-span} 82n {span} 162n {-span})
Esp sp 0 vol='vcm + v(dm)/2'
Esn sn 0 vol='vcm - v(dm)/2'
Rsp sp inp 5k
Rsn sn inn 5k
Cinp inp vss 30f
Cinn inn vss 30f

Xdut vdd vss inp inn clk dout doutb pudvane_latch

* next stage and wire
Xff vss dout vss vss vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
Xbuf doutb vss vss vdd vdd bufx sky130_fd_sc_hd__buf_2
Cwdout dout vss 10f
Cwdoutb doutb vss 10f

.control
set num_threads=1
save clk dout inp inn xfe.outp xfe.outn

op
let cm = (v(xfe.outp) + v(xfe.outn))/2
print cm
alterparam vcm = $&cm
reset

tran 5p 163n
let vin = v(inp) - v(inn)
wrdata ramp.txt v(clk) vin v(dout)
quit
.endc
.end
