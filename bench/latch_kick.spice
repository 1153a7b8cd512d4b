* Pudvane latch kick at its inputs, the preamp in front, clocked against clock held low
.include circuits/pudvane_slicer.spice
.include circuits/pudvane_rxterm.spice
.include circuits/pudvane_bias.spice
.include circuits/pudvane_preamp.spice
.include circuits/pudvane_trimdac.spice
.include circuits/pudvane_latch.spice

.param period=1n
.param clocked=1
.param amplitude=10m

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias 20u

* Pad input of +/-amplitude in runs of four bits, from a 50 ohm source through 10 nF. The first
* run is held twice as long, so that the preamp starts from a settled output.
.param t1={4.5*period}
.param t2={8.5*period}
.param t3={12.5*period}
.param t4={16.5*period}
.param t5={20.5*period}
Vdm dm 0 pwl(0 {amplitude} {t1} {amplitude} {t1+50p} {-amplitude} {t2} {-amplitude} {t2+50p} {amplitude}
+ {t3} {amplitude} {t3+50p} {-amplitude} {t4} {-amplitude} {t4+50p} {amplitude} {t5} {amplitude} {t5+50p} {-amplitude})
Esp srcp 0 vol='v(dm)'
Esn srcn 0 vol='-v(dm)'
Rsp srcp coup 50
Rsn srcn coun 50
Csp coup padp 10n
Csn coun padn 10n

* clock, 50 ps edges through a kit inverter, held low when not clocked
Vck ckin 0 pulse({vdd} {vdd*(1 - clocked)} {period - 30p} 50p 50p {period/2 - 50p} {period})
Xckbuf ckin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* slicer at mid code 16
Xdut vdd vss padp padn ibias clk vss vss vss vss vss vdd dout doutb pudvane_slicer

* next stage and wire
Xff vss dout vss vss vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
Xbuf doutb vss vss vdd vdd bufx sky130_fd_sc_hd__buf_2
Cwdout dout vss 10f
Cwdoutb doutb vss 10f

Vperiod per 0 {period}

.control
set num_threads=1
save clk dout dm per xdut.outp xdut.outn

op
let stop = 24*v(per)
set stoptime = $&stop
tran 2p $stoptime
let vin = v(xdut.outp) - v(xdut.outn)
wrdata kick_clocked.txt v(clk) vin v(dm) v(dout)

alterparam clocked = 0
reset
tran 2p $stoptime
let vin = v(xdut.outp) - v(xdut.outn)
wrdata kick_held.txt vin
quit
.endc
.end
