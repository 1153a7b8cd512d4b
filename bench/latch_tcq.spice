* Pudvane latch clock-to-output delay, four decisions at +/-overdrive, to both outputs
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

* front end at mid code 16, pads open, its own latch held in precharge
* Its operating point gives the preamp's output common mode at this corner, which
* then drives the latch under test.
Xfe vdd vss padp padn ibias vss vss vss vss vss vss vdd fedout fedoutb pudvane_slicer

* clock, 50 ps edges through a kit inverter
Vck ckin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 4n 0 4.05n {vdd}
+ 5n {vdd} 5.05n 0 6n 0 6.05n {vdd} 7n {vdd} 7.05n 0 8n 0 8.05n {vdd} 9n {vdd} 9.05n 0 10n 0 10.05n {vdd})
Xckbuf ckin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* inputs behind the preamp's output impedance
* The first decision at 1 ns (-overdrive) only sets the SR latch, because the operating
* point can leave it balanced. The inputs change while clk is low.
.param vcm={vdd-0.6}
.param overdrive=10m
Vsp sp 0 pwl(0 {vcm-overdrive/2} 2n {vcm-overdrive/2} 2.05n {vcm+overdrive/2} 4n {vcm+overdrive/2} 4.05n {vcm-overdrive/2}
+ 6n {vcm-overdrive/2} 6.05n {vcm+overdrive/2} 8n {vcm+overdrive/2} 8.05n {vcm-overdrive/2})
Vsn sn 0 pwl(0 {vcm+overdrive/2} 2n {vcm+overdrive/2} 2.05n {vcm-overdrive/2} 4n {vcm-overdrive/2} 4.05n {vcm+overdrive/2}
+ 6n {vcm+overdrive/2} 6.05n {vcm-overdrive/2} 8n {vcm-overdrive/2} 8.05n {vcm+overdrive/2})
Rsp sp inp 5k
Rsn sn inn 5k
Cinp inp vss 30f
Cinn inn vss 30f

* the latch on its own supply source, for its power
Vdl vdd vdl 0
Xdut vdl vss inp inn clk dout doutb pudvane_latch

* next stage and wire
Xff vss dout vss vss vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
Xbuf doutb vss vss vdd vdd bufx sky130_fd_sc_hd__buf_2
Cwdout dout vss 10f
Cwdoutb doutb vss 10f

.control
set num_threads=1
save clk dout doutb vdd xfe.outp xfe.outn vdl#branch

* input common mode from the preamp's operating point
op
let cm = (v(xfe.outp) + v(xfe.outn))/2
print cm
alterparam vcm = $&cm
reset

tran 2p 10.5n

* delays from the clk pin at 3, 5, 7 and 9 ns, to dout and to doutb
* doutb counts too, because its edge takes a different path through the output stage.
let half = v(vdd)[0]/2
meas tran d1 trig v(clk) val=$&half td=2.5n rise=1 targ v(dout) val=$&half td=2.5n rise=1
meas tran d2 trig v(clk) val=$&half td=4.5n rise=1 targ v(dout) val=$&half td=4.5n fall=1
meas tran d3 trig v(clk) val=$&half td=6.5n rise=1 targ v(dout) val=$&half td=6.5n rise=1
meas tran d4 trig v(clk) val=$&half td=8.5n rise=1 targ v(dout) val=$&half td=8.5n fall=1
meas tran d5 trig v(clk) val=$&half td=2.5n rise=1 targ v(doutb) val=$&half td=2.5n fall=1
meas tran d6 trig v(clk) val=$&half td=4.5n rise=1 targ v(doutb) val=$&half td=4.5n rise=1
meas tran d7 trig v(clk) val=$&half td=6.5n rise=1 targ v(doutb) val=$&half td=6.5n fall=1
meas tran d8 trig v(clk) val=$&half td=8.5n rise=1 targ v(doutb) val=$&half td=8.5n rise=1

* batch mode keeps no vectors of .meas cards, so the measures run here
let delays = vector(8)
let delays[0] = d1
let delays[1] = d2
let delays[2] = d3
let delays[3] = d4
let delays[4] = d5
let delays[5] = d6
let delays[6] = d7
let delays[7] = d8
let tcq_ns = 1e9*vecmax(delays)
print tcq_ns

* latch power over the four decisions, dout toggling every cycle, the worst data pattern
meas tran ilatch avg i(vdl) from=2.5n to=10.5n
let power_uw = 1e6*ilatch*v(vdd)[0]
print power_uw
quit
.endc
.end
