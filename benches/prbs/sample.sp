Sampling instant of the slicer: a photocurrent step against one clock edge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/rx_frontend.sp
.include @ROOT@/benches/dfe_fixture.sp

* operating point at the mean, then a 0 until a step to a 1 at @TSTEP@
ipd 0 iin pwl(0 @MEAN@ 0.2n @MEAN@ 0.3n @BEFORE@ @TSTEP0@ @BEFORE@ @TSTEP1@ @AFTER@)

* one clock edge behind 50 ohm, 50% at the source at @TEDGE@
vclk clksrc 0 pulse(0 {vdd} @TEDGE0@ 50p 50p 950p 100n)
rclk clksrc clk 50

* tap off
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

.control
set num_threads=1
save xrx.xdfe.outp xrx.xdfe.outn xrx.xdfe.sb xrx.xdfe.rb
tran 1p @TSTOP@
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
let decision = v(xrx.xdfe.rb) - v(xrx.xdfe.sb)
wrdata sample.txt slicer_diff decision
.endc
.end
