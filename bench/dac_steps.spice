* Pudvane trim DAC, largest code step against the mean step
.include circuits/pudvane_rxterm.spice
.include circuits/pudvane_bias.spice
.include circuits/pudvane_preamp.spice
.include circuits/pudvane_trimdac.spice
.include circuits/pudvane_latch.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd ibias 20u

* front end in normal mode, an ammeter in each of the DAC's gate-node lines
Xterm vdd vss padp padn inp inn vcm vss pudvane_rxterm
Xbias vdd vss ibias vbp vbn vbg vcm pudvane_bias
Xpre vdd vss inp inn outp outn gp gn vbp vbn vbg pudvane_preamp
Vmeterp gp dacp 0
Vmetern gn dacn 0
Xdac vdd vss dacp dacn vbg vss code0 code1 code2 code3 code4 pudvane_trimdac
Xlatch vdd vss outp outn clk dout doutb pudvane_latch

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

* decision loads
Xff clk dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
Xbf doutb vss vss vdd vdd qb sky130_fd_sc_hd__buf_2
Cdout dout vss 10f
Cdoutb doutb vss 10f

.control
set num_threads=1
op
setplot const
let vddval = op1.v(vdd)
let idiff = unitvec(32) * 0

* one operating point a code, current into gn less that into gp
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
  let const.idiff[const.code] = i(vmetern) - i(vmeterp)
  destroy
  setplot const
  let code = code + 1
end

* each step against the mean step
let lsb = (idiff[31] - idiff[0]) / 31
let steps = idiff[1,31] - idiff[0,30]
let step_error_lsb = vecmax(abs(steps / lsb - 1))
let lsb_ua = 1e6 * lsb
let step_min_ua = 1e6 * vecmin(steps)
let step_max_ua = 1e6 * vecmax(steps)
print step_error_lsb lsb_ua step_min_ua step_max_ua
.endc
.end
