* Pudvane wake-up with coupling capacitors ccouple from a 50 ohm source
.include circuits/pudvane_slicer.spice

* 1 us supply ramp, reference current following it
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Iref vdd ibias pwl(0 0 1u 20u)

* one check every tcheck from tfirst on, scaled with the capacitor so that 250 checks cover the charge
.param ccouple=10n
.param tcheck={ccouple*1e3}
.param tfirst=2u
.csparam tcheck={tcheck}
.csparam tfirst={tfirst}
.csparam stop={tfirst+250*tcheck}

* 20 ns data pulses of 10 mV at the pads around each check, positive on even checks
* The source rests at 0 V between pulses, so the coupling capacitors charge as they would
* under DC-balanced data. Edges are 1 ns because ngspice merges breakpoints closer than
* 5e-5 of the largest step, which is tcheck/20 here.
Vpa srcp midp pulse(0 10m {tfirst-10n} 1n 1n 20n {2*tcheck})
Vpb midp 0 pulse(0 -10m {tfirst+tcheck-10n} 1n 1n 20n {2*tcheck})
Vna srcn midn pulse(0 -10m {tfirst-10n} 1n 1n 20n {2*tcheck})
Vnb midn 0 pulse(0 10m {tfirst+tcheck-10n} 1n 1n 20n {2*tcheck})
Rsp srcp coup 50
Rsn srcn coun 50
Csp coup padp {ccouple}
Csn coun padn {ccouple}

* one 3 ns clock pulse a check, 1 ns edges sharpened by a kit inverter on the ramping supply
Vckp ckpulse 0 pulse(0 {vdd} {tfirst-0.5n} 1n 1n 2n {tcheck})
Eck clkin 0 vdd ckpulse 1
Xck clkin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* code 15, the trim run's best code at tt
Xb0 vdd vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xb1 vdd vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb2 vdd vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb3 vdd vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xb4 vss vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2

Xdut vdd vss padp padn ibias clk vss code0 code1 code2 code3 code4 dout doutb pudvane_slicer

* decision loads
Xff clk dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
Xbf doutb vss vss vdd vdd qb sky130_fd_sc_hd__buf_2
Cdout dout vss 10f
Cdoutb doutb vss 10f

.control
set num_threads=1
save vdd dout xdut.vcm xdut.inp xdut.inn
let decisions = vector(250)
let index = 0
let tmax = tcheck/20
tran 1n $&stop 0 $&tmax
let cm = (v(xdut.inp) + v(xdut.inn))/2
wrdata wakeup.txt cm v(xdut.vcm)

* reference point, supply at 95 %
let level = 0.95*v(vdd)[length(v(vdd))-1]
meas tran start when v(vdd)=$&level rise=1

* input common mode within 5 mV of its final value
let final = cm[length(cm)-1]
let cm_error = abs(cm - final)
meas tran settled when cm_error=5m fall=last

* decisions read half a check after each clock edge; a positive pulse must give dout high
* The time goes to meas as text of about six digits, which would put a read a few ns after
* the edge before it, so the read falls where dout has long settled.
let half = v(vdd)[length(v(vdd))-1]/2
let last_wrong = -1
let wrong = 0
while const.index < 250
  let at = tfirst + (const.index + 0.5)*tcheck
  meas tran level find v(dout) at=$&at
  let expected = 1 - (const.index - 2*floor(const.index/2))
  let miss = abs((level gt half) - expected)
  let wrong = wrong + miss
  if miss gt 0.5
    let last_wrong = const.index
  end
  let const.index = const.index + 1
end
let first_correct = tfirst + (last_wrong + 1)*tcheck
meas tran cm_first find cm at=$&first_correct
let settle_us = 1e6*(settled - start)
let first_correct_us = 1e6*(first_correct - start)
let wrong_decisions = wrong
let correct_at_end = last_wrong lt 249
let cm_first_correct_v = cm_first
let cm_final_v = final
print settle_us first_correct_us wrong_decisions correct_at_end cm_first_correct_v cm_final_v
.endc
.end
