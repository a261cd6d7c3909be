* DFE loop fixture: supplies, PTAT bias currents, the post-amplifier biased at the TIA trip point, the loop
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
bsum vdda isum i = 20u*(temper+273.15)/300.15
rsum vdda isum 1meg
bdac vdda idac i = 10u*(temper+273.15)/300.15
rdac vdda idac 1meg

* The dummy TIA gives the trip point at this corner; the bench's source from gate_p to vref adds the
* signal, behind the TIA's output resistance, so the summer sees the real post-amplifier.
xdummy vref din din vdda vss tia_dummy
rtia gate_p vtia 150
xpost vtia vref inp inn vdda vss postamp

xdfe inp inn clk tap4 tap3 tap2 tap1 tap0 isum idac dout vdda vddd vss dfe_loop
cdout dout vss 20f
