Sampling instant of the slicer: a step at the post-amplifier gate against one clock edge
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/dfe_loop.sp
.include @ROOT@/benches/dfe_fixture.sp

* step from a 0 to a 1 at @TSTEP@, about 25 mV at the slicer input
vsignal vref gate_p pwl(0 -5m @TSTEP0@ -5m @TSTEP1@ 5m)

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

.control
set num_threads=1
save clk xdfe.outp xdfe.outn xdfe.sb xdfe.rb
tran 1p @TSTOP@
let slicer_diff = v(xdfe.outp) - v(xdfe.outn)
let decision = v(xdfe.rb) - v(xdfe.sb)
wrdata sample.txt v(clk) slicer_diff decision
.endc
.end
