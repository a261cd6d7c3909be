* DFE loop: summer, tap DAC, slicer, SR latch and clock buffer
.subckt dfe_loop inp inn clk tap4 tap3 tap2 tap1 tap0 isum idac dout vdda vddd vss

xclock clk ck vddd vss clock_buffer
xsummer inp inn q qb tail_tap isum outp outn vdda vss summer
xdac tail_tap tap4 tap3 tap2 tap1 tap0 idac vss tap_dac
xslicer outp outn ck sb rb vddd vss slicer
xlatch sb rb q qb dout vddd vss sr_latch

* estimated wire loads, until the cell is drawn
cwire_ck ck vss 8f
cwire_outp outp vss 6f
cwire_outn outn vss 6f
cwire_sb sb vss 3f
cwire_rb rb vss 3f
cwire_q q vss 6f
cwire_qb qb vss 6f
cwire_tail tail_tap vss 4f

.ends dfe_loop
