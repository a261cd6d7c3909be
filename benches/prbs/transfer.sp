Receiver transfer and noise, photodiode current to each stage, for the model
.include @HEADER@
.include @NETLIST@
@SCHEMATICS@
.include @ROOT@/circuits/rx_frontend.sp

* supplies and PTAT reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
bref vdda ibias i = 20u*(temper+273.15)/300.15
rref vdda ibias 1meg

* photodiode at the mean, clock low, tap off
ipd 0 iin dc @MEAN@ ac 0
cpd iin 0 200f
vclk clksrc 0 0
rclk clksrc clk 50
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0
cdout dout 0 20f

xrx iin clk ibias tap4 tap3 tap2 tap1 tap0 dout vdda vddd vss rx_frontend

.control
set num_threads=1
alter ipd ac = 1
ac dec 40 1meg 20g
let tia = v(xrx.vtia)
let postamp = v(xrx.pa_p) - v(xrx.pa_n)
let slicer = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
wrdata transfer.txt tia postamp slicer
noise v(xrx.xdfe.outp,xrx.xdfe.outn) ipd dec 20 1meg 20g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
