* DFE loop: summer, tap DAC, preamplifier, slicer, SR latch and clock buffer
.subckt dfe_loop inp inn clk tap4 tap3 tap2 tap1 tap0 isum idac dout vdda vddd vss

xclock clk ck vddd vss clock_buffer
xsummer inp inn tq tqb tail_tap isum outp outn vdda vss summer
xdac tail_tap tap4 tap3 tap2 tap1 tap0 idac vddd vss tap_dac
xpreamp outp outn pre_p pre_n isum vddd vss preamp
xslicer pre_p pre_n ck sb rb vddd vss slicer
xlatch sb rb q qb tq tqb dout vddd vss sr_latch

.ends dfe_loop
