* Pudvane latch clock-to-output delay against overdrive, for the datasheet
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
* Its operating point gives the preamp's output common mode, which then drives the latch under test.
Xfe vdd vss padp padn ibias vss vss vss vss vss vss vdd fedout fedoutb pudvane_slicer

* clock, 50 ps edges through a kit inverter
Vck ckin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 4n 0 4.05n {vdd}
+ 5n {vdd} 5.05n 0 6n 0 6.05n {vdd} 7n {vdd} 7.05n 0 8n 0 8.05n {vdd} 9n {vdd} 9.05n 0 10n 0 10.05n {vdd})
Xckbuf ckin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* inputs behind the preamp's output impedance, overdrive od alternating in sign as in latch_tcq
.param vcm={vdd-0.6}
.param od=10m
Vsp sp 0 pwl(0 {vcm-od/2} 2n {vcm-od/2} 2.05n {vcm+od/2} 4n {vcm+od/2} 4.05n {vcm-od/2}
+ 6n {vcm-od/2} 6.05n {vcm+od/2} 8n {vcm+od/2} 8.05n {vcm-od/2})
Vsn sn 0 pwl(0 {vcm+od/2} 2n {vcm+od/2} 2.05n {vcm-od/2} 4n {vcm-od/2} 4.05n {vcm+od/2}
+ 6n {vcm+od/2} 6.05n {vcm-od/2} 8n {vcm-od/2} 8.05n {vcm+od/2})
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
save clk dout vdd xfe.outp xfe.outn

* overdrives in volts, and the worst delay of each
* Below about 2 mV the latch's own hysteresis (latch_ramp) can hold the previous decision.
let overdrives = vector(6)
let overdrives[0] = 2e-3
let overdrives[1] = 3e-3
let overdrives[2] = 5e-3
let overdrives[3] = 10e-3
let overdrives[4] = 20e-3
let overdrives[5] = 50e-3
let delays = vector(6)
let wrong = vector(6)
let index = 0

* input common mode from the preamp's operating point
op
let cm = (v(xfe.outp) + v(xfe.outn))/2
print cm
alterparam vcm = $&cm
destroy

* decisions at 3, 5, 7 and 9 ns, one transient an overdrive
while const.index < 6
  let od = const.overdrives[const.index]
  alterparam od = $&od
  reset
  tran 2p 10.5n
  let half = v(vdd)[0]/2
  meas tran d1 trig v(clk) val=$&half td=2.5n rise=1 targ v(dout) val=$&half td=2.5n rise=1
  meas tran d2 trig v(clk) val=$&half td=4.5n rise=1 targ v(dout) val=$&half td=4.5n fall=1
  meas tran d3 trig v(clk) val=$&half td=6.5n rise=1 targ v(dout) val=$&half td=6.5n rise=1
  meas tran d4 trig v(clk) val=$&half td=8.5n rise=1 targ v(dout) val=$&half td=8.5n fall=1
  let worst = d1
  if d2 gt worst
    let worst = d2
  end
  if d3 gt worst
    let worst = d3
  end
  if d4 gt worst
    let worst = d4
  end
  let const.delays[const.index] = 1e9*worst

  * A decision that went the wrong way shows up as a delay to the next right one, so
  * each decision's level is checked before the next clock edge, the one at 1 ns too.
  meas tran level0 find v(dout) at=2.9n
  meas tran level1 find v(dout) at=4.9n
  meas tran level2 find v(dout) at=6.9n
  meas tran level3 find v(dout) at=8.9n
  meas tran level4 find v(dout) at=10.4n
  let misses = (level0 gt half) + (level1 lt half) + (level2 gt half) + (level3 lt half) + (level4 gt half)
  let const.wrong[const.index] = misses
  destroy
  let const.index = const.index + 1
end

* overdrive in mV against delay in ns and the count of wrong decisions
setplot new
let overdrive_mv = 1e3*const.overdrives
let tcq_ns = const.delays
let wrong_decisions = const.wrong
setscale overdrive_mv
wrdata tcq.txt tcq_ns wrong_decisions
let tcq_2mv_ns = tcq_ns[0]
let tcq_10mv_ns = tcq_ns[3]
let tcq_50mv_ns = tcq_ns[5]
let wrong_2mv = wrong_decisions[0]
let wrong_total = mean(wrong_decisions)*length(wrong_decisions)
print tcq_2mv_ns tcq_10mv_ns tcq_50mv_ns wrong_2mv wrong_total
quit
.endc
.end
