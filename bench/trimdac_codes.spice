* Pudvane trim DAC, unit currents and linearity over the 32 codes
.include circuits/pudvane_slicer.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias 20u

* 50 ohm sources, 10 nF coupling, no signal
Rsp padp coup 50
Rsn padn coun 50
Csp coup 0 10n
Csn coun 0 10n

* clock held low
Vck clkin 0 {vdd}
Xck clkin vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* code bits through the logic's buffers, set by the sweep
Vc0 codein0 0 0
Vc1 codein1 0 0
Vc2 codein2 0 0
Vc3 codein3 0 0
Vc4 codein4 0 0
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
op
let half_now = @m.xdut.xdac.xmh.msky130_fd_pr__nfet_01v8[id]
setplot const
let half = op1.half_now
let vddval = op1.v(vdd)
let idiff = unitvec(32) * 0
let gate_split = unitvec(32) * 0
let unit_min = 1
let unit_max = 0
let unit_sum = 0
let margin_min = 10

* code sweep, one operating point a code
let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let level = vddval * (rest - 2 * floor(rest / 2))
    alter vc{$&bit} dc = level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op

* current that the DAC sinks from gn less that from gp, half unit included
  let into_gn = @m.xdut.xdac.xmshn.msky130_fd_pr__nfet_01v8[id]
  let into_gp = @m.xdut.xdac.xmshp.msky130_fd_pr__nfet_01v8[id]
  let unit = 0
  while unit < 31
    let into_gn = into_gn + @m.xdut.xdac.xmsn{$&unit}.msky130_fd_pr__nfet_01v8[id]
    let into_gp = into_gp + @m.xdut.xdac.xmsp{$&unit}.msky130_fd_pr__nfet_01v8[id]
    let current = @m.xdut.xdac.xmu{$&unit}.msky130_fd_pr__nfet_01v8[id]
    let margin = @m.xdut.xdac.xmu{$&unit}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdac.xmu{$&unit}.msky130_fd_pr__nfet_01v8[vdsat]
    let const.unit_min = (const.unit_min + current - abs(const.unit_min - current)) / 2
    let const.unit_max = (const.unit_max + current + abs(const.unit_max - current)) / 2
    let const.unit_sum = const.unit_sum + current
    let const.margin_min = (const.margin_min + margin - abs(const.margin_min - margin)) / 2
    let unit = unit + 1
  end
  let const.idiff[const.code] = into_gn - into_gp
  let const.gate_split[const.code] = v(xdut.gp) - v(xdut.gn)
  destroy
  setplot const
  let code = code + 1
end

* steps against the end-point line
let lsb = (idiff[31] - idiff[0]) / 31
let steps = idiff[1,31] - idiff[0,30]
let line = idiff[0] + lsb * vector(32)
let unit_ua = 1e6 * unit_sum / (31 * 32)
let unit_spread_pct = 100 * (unit_max - unit_min) / (unit_sum / (31 * 32))
let half_ua = 1e6 * half
let lsb_ua = 1e6 * lsb
let step_min_ua = 1e6 * vecmin(steps)
let dnl_max_lsb = vecmax(abs(steps / lsb - 1))
let inl_max_lsb = vecmax(abs((idiff - line) / lsb))
let idiff_code0_ua = 1e6 * idiff[0]
let idiff_code31_ua = 1e6 * idiff[31]
let gate_split_code0_mv = 1e3 * gate_split[0]
let gate_split_code31_mv = 1e3 * gate_split[31]
let unit_margin_min_mv = 1e3 * margin_min
print unit_ua unit_spread_pct half_ua lsb_ua step_min_ua dnl_max_lsb inl_max_lsb
print idiff_code0_ua idiff_code31_ua gate_split_code0_mv gate_split_code31_mv unit_margin_min_mv
.endc
.end
