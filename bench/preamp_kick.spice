* Pudvane preamp ring-down after a one-step trim code change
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

* LSB toggled at 5 ns from the starting code, 50 ps edge into the logic's buffer
* Code 16 steps to 17, code 0 to 1 and code 31 to 30.
.param code=16
Vc0 codein0 0 pwl(0 {vdd*(floor(code/1)-2*floor(code/2))} 5n {vdd*(floor(code/1)-2*floor(code/2))}
+ 5.05n {vdd*(1-floor(code/1)+2*floor(code/2))})
Vc1 codein1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 codein2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 codein3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 codein4 0 {vdd*(floor(code/16)-2*floor(code/32))}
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
save xdut.outp xdut.outn
tran 5p 45n
let kick = v(xdut.outp) - v(xdut.outn)
wrdata kick.txt kick
meas tran kick_before find kick at=4.9n
meas tran kick_after find kick at=44n
let kick_step_mv = 1e3 * (kick_after - kick_before)
print kick_step_mv
.endc
.end
