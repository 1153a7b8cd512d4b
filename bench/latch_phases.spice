* Pudvane latch half-phases at 1 GHz: decision, precharge and the outputs on repeated decisions
.include circuits/pudvane_slicer.spice
.include circuits/pudvane_rxterm.spice
.include circuits/pudvane_bias.spice
.include circuits/pudvane_preamp.spice
.include circuits/pudvane_trimdac.spice
.include circuits/pudvane_latch.spice

.param period=1n
* 30 mV lies under the least overdrive of the 1 Gb/s eye at the latch inputs at every corner
.param overdrive=30m

Vperiod per 0 {period}

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias 20u

* front end at mid code 16 for the preamp's output common mode, as in latch_tcq
Xfe vdd vss padp padn ibias vss vss vss vss vss vss vdd fedout fedoutb pudvane_slicer

* clock, 50 ps edges through a kit inverter: the pin rises at one period and then every period
Vck ckin 0 pulse({vdd} 0 {period - 30p} 50p 50p {period/2 - 50p} {period})
Xckbuf ckin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* Differential input of +/-overdrive in runs of three edges, changed while clk is low, so that
* the output stage both changes and repeats its decision. The first edge only sets the SR latch.
.param vcm={vdd-0.6}
.param t1={1.5*period}
.param t2={4.5*period}
.param t3={7.5*period}
.param t4={10.5*period}
Vdm dm 0 pwl(0 {-overdrive} {t1} {-overdrive} {t1+50p} {overdrive} {t2} {overdrive} {t2+50p} {-overdrive}
+ {t3} {-overdrive} {t3+50p} {overdrive} {t4} {overdrive} {t4+50p} {-overdrive})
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
save clk dout doutb per xfe.outp xfe.outn xdut.setb xdut.resetb xdut.fp xdut.fn

op
let cm = (v(xfe.outp) + v(xfe.outn))/2
print cm
let stop = 14*v(per)
alterparam vcm = $&cm
reset

tran 2p $&stop
wrdata phases.txt v(clk) v(xdut.setb) v(xdut.resetb) v(xdut.fp) v(xdut.fn) v(dout) v(doutb)
quit
.endc
.end
