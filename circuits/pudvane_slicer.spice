* Pudvane slicer, analog top level

.subckt pudvane_slicer vdd vss padp padn ibias clk test_en dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dout doutb
Xterm vdd vss padp padn inp inn vcm test_en pudvane_rxterm
Xbias vdd vss ibias vbp vbn vbg vcm pudvane_bias
Xpre vdd vss inp inn outp outn gp gn vbp vbn vbg pudvane_preamp
Xdac vdd vss gp gn vbg test_en dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 pudvane_trimdac
Xlatch vdd vss outp outn clk dout doutb pudvane_latch
.ends pudvane_slicer
