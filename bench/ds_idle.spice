* Pudvane slicer with an idle source (amplitude = 0), or 10 mV alternating data for reference
.include circuits/pudvane_slicer.spice

* slicer supply and reference, clean supply for the bench's cells
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}
Iref vdd ibias 20u

* 50 ohm sources, 10 nF coupling, at 0 V or a 250 MHz sine peaking mid-bit (1010 at 500 Mb/s)
.param amplitude=0
Vsp srcp 0 sin(0 {amplitude} 250meg)
Vsn srcn 0 sin(0 {-amplitude} 250meg)
Rsp srcp coup 50
Rsn srcn coun 50
Csp coup padp 10n
Csn coun padn 10n

* 500 MHz clock, 50 ps edges, rising 1.5 ns into each bit
Vck clkin 0 pulse({vdd} 0 1.475n 50p 50p 0.95n 2n)
Xck clkin vss vss vbench vbench clk sky130_fd_sc_hd__inv_2

* code 15, the trim run's best code at tt
Vone one 0 {vdd}
Xb0 one vss vss vbench vbench code0 sky130_fd_sc_hd__buf_2
Xb1 one vss vss vbench vbench code1 sky130_fd_sc_hd__buf_2
Xb2 one vss vss vbench vbench code2 sky130_fd_sc_hd__buf_2
Xb3 one vss vss vbench vbench code3 sky130_fd_sc_hd__buf_2
Xb4 vss vss vss vbench vbench code4 sky130_fd_sc_hd__buf_2

Xdut vdd vss padp padn ibias clk vss code0 code1 code2 code3 code4 dout doutb pudvane_slicer

* decision loads
Xff clk dout vss vss vbench vbench q sky130_fd_sc_hd__dfxtp_1
Xbf doutb vss vss vbench vbench qb sky130_fd_sc_hd__buf_2
Cdout dout vss 10f
Cdoutb doutb vss 10f

.control
set num_threads=1
save vdd dout vdd#branch xdut.vcm xdut.outp xdut.outn ibias
tran 5p 42n

* 20 decisions read 1.5 ns after each clock edge; working, dout toggles 19 times
let half = v(vdd)[0]/2
let index = 0
let toggles = 0
let ones = 0
let last = 0
while index < 20
  let at = 3e-9 + 2e-9*index
  meas tran level find v(dout) at=$&at
  let bit = level gt half
  let ones = ones + bit
  if index > 0
    let toggles = toggles + abs(bit - last)
  end
  let last = bit
  let index = index + 1
end
let dout_toggles = toggles
let decisions_high = ones

* levels and slicer supply current over the run
meas tran supply avg i(vdd) from=2n to=42n
meas tran vcm avg v(xdut.vcm) from=2n to=42n
meas tran outp avg v(xdut.outp) from=2n to=42n
meas tran outn avg v(xdut.outn) from=2n to=42n
let supply_ua = -1e6*supply
let vcm_v = vcm
let ibias_v = v(ibias)[0]
let output_mv = 1e3*(outp - outn)
print dout_toggles decisions_high supply_ua vcm_v ibias_v output_mv
.endc
.end
