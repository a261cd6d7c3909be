Receiver PRBS7 run, tap code and sampling phase from the model
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/rx_frontend.sp

* supplies and PTAT reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
bref vdda ibias i = 20u*(temper+273.15)/300.15
rref vdda ibias 1meg

* photodiode: operating point at the @MEAN@ A mean, then PRBS7 from @TSTART@
ipd 0 iin pwl(@PWL@)
cpd iin 0 200f

* clock behind 50 ohm, first edge 50% at @TFIRST@
vclk clksrc 0 pulse(0 {vdd} @TFIRST0@ 50p 50p 350p 800p)
rclk clksrc clk 50

* tap code @CODE@
vt4 tap4 0 @TAP4@
vt3 tap3 0 @TAP3@
vt2 tap2 0 @TAP2@
vt1 tap1 0 @TAP1@
vt0 tap0 0 @TAP0@

xrx iin clk ibias tap4 tap3 tap2 tap1 tap0 dout vdda vddd vss rx_frontend
cdout dout 0 20f

.control
set num_threads=1
save dout xrx.xdfe.outp xrx.xdfe.outn vdda#branch vddd#branch
tran 1p @TSTOP@
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
let analog_current = -i(vdda)
let digital_current = -i(vddd)
wrdata prbs.txt v(dout) slicer_diff analog_current digital_current
.endc
.end
