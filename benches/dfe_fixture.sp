* DFE loop benches: the whole receiver, fed only at its pins
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
bref vdda ibias i = 20u*(temper+273.15)/300.15
rref vdda ibias 1meg
cpd iin 0 200f

xrx iin clk ibias tap4 tap3 tap2 tap1 tap0 dout vdda vddd vss rx_frontend
cdout dout 0 20f
