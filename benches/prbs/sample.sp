Sampling instant of the slicer: a 20 mV step at the summer input against one clock edge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/dfe_loop.sp

.param vcm = {vdd - 0.18}

* supplies and PTAT bias currents
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
bsum vdda isum i = 20u*(temper+273.15)/300.15
rsum vdda isum 1meg
bdac vdda idac i = 10u*(temper+273.15)/300.15
rdac vdda idac 1meg

* step from -10 to +10 mV at @TSTEP@, through the post-amplifier's load resistors
vinp srcp 0 pwl(0 {vcm - 5m} @TSTEP0@ {vcm - 5m} @TSTEP1@ {vcm + 5m})
vinn srcn 0 pwl(0 {vcm + 5m} @TSTEP0@ {vcm + 5m} @TSTEP1@ {vcm - 5m})
xrp srcp inp vss sky130_fd_pr__res_high_po w=2.85 l=4.1
xrn srcn inn vss sky130_fd_pr__res_high_po w=2.85 l=4.1

* one edge at the clk pin, 50% at @TEDGE@, with the top level's clk wire
vclk clksrc 0 pulse(0 {vdd} @TEDGE0@ 50p 50p 950p 100n)
rclk clksrc clk 50
cclk clk 0 20f

* tap off
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

xdfe inp inn clk tap4 tap3 tap2 tap1 tap0 isum idac dout vdda vddd vss dfe_loop
cdout dout 0 20f

.control
set num_threads=1
save clk xdfe.outp xdfe.outn xdfe.sb xdfe.rb
tran 1p @TSTOP@
let slicer_diff = v(xdfe.outp) - v(xdfe.outn)
let decision = v(xdfe.rb) - v(xdfe.sb)
wrdata sample.txt v(clk) slicer_diff decision
.endc
.end
