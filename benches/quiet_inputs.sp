* Receiver bench inputs at rest: supplies, PTAT reference, photodiode at its 10 uA mean, clock low, tap off
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
bref vdda ibias i = 20u*(temper+273.15)/300.15
rref vdda ibias 1meg

ipd 0 iin dc 10u ac 0
cpd iin 0 200f

vclk clksrc 0 0
rclk clksrc clk 50

vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0
cdout dout 0 20f
