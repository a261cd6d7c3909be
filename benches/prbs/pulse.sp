Receiver pulse response at the slicer input, tap off, clock still
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/rx_frontend.sp

* supplies and PTAT reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
bref vdda ibias i = 20u*(temper+273.15)/300.15
rref vdda ibias 1meg

* photodiode: operating point at the mean, then the test bits
ipd 0 iin pwl(@PWL@)
cpd iin 0 200f

* clock still, so the slicer's kick at its own instants stays off the cursors
vclk clksrc 0 0
rclk clksrc clk 50

* tap off
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

xrx iin clk ibias tap4 tap3 tap2 tap1 tap0 dout vdda vddd vss rx_frontend
cdout dout 0 20f

.control
set num_threads=1
save xrx.xdfe.outp xrx.xdfe.outn
* The clock is still and the waveform smooth, so a 5 ps step limit stays within 0.01 mV of a 1 ps one.
tran 1p @TSTOP@ 0 5p
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
wrdata slicer_input.txt slicer_diff
.endc
.end
