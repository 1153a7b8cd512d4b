* Pudvane start-up, supply ramp with the pads open
.include circuits/pudvane_slicer.spice

* 1 us supply ramp, reference current following it
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Iref vdd ibias pwl(0 0 1u 20u)

* clock held low
Xck vdd vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* mid code 16
Xb0 vss vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xb1 vss vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb2 vss vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb3 vss vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xb4 vdd vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2

Xdut vdd vss padp padn ibias clk vss code0 code1 code2 code3 code4 dout doutb pudvane_slicer

* decision loads
Xff clk dout vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
Xbf doutb vss vss vdd vdd qb sky130_fd_sc_hd__buf_2
Cdout dout vss 10f
Cdoutb doutb vss 10f

.control
set num_threads=1
save vdd xdut.vcm xdut.vbp xdut.vbn xdut.vbg xdut.outp xdut.outn
tran 1n 3u
wrdata startup.txt v(vdd) v(xdut.vcm) v(xdut.vbp) v(xdut.vbn) v(xdut.vbg) v(xdut.outp) v(xdut.outn)
.endc
.end
