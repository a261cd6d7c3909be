* DFE loop: summer, tap DAC, slicer, SR latch and clock buffer
.subckt dfe_loop inp inn clk tap4 tap3 tap2 tap1 tap0 isum idac dout vdda vddd vss

xclock clk ck vddd vss clock_buffer
xsummer inp inn q qb tail_tap isum outp outn vdda vss summer
xdac tail_tap tap4 tap3 tap2 tap1 tap0 idac vss tap_dac
xslicer outp outn ck sb rb vddd vss slicer
xlatch sb rb q qb dout vddd vss sr_latch

.ends dfe_loop
