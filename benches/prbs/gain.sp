Slicer-input difference at the sampling instant, static input, clock @CLOCK@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/rx_frontend.sp
.include @ROOT@/benches/dfe_fixture.sp

* operating point at the mean, then a step of @STEP@ A that holds the slicer input near the eye's level
ipd 0 iin pwl(0 @MEAN@ 0.2n @MEAN@ 0.3n @LEVEL@)

* clock behind 50 ohm: running with the third edge's 50% point at @TEDGE@, or still
vclk clksrc 0 @SOURCE@
rclk clksrc clk 50

* tap off
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

.control
set num_threads=1
save xrx.xdfe.outp xrx.xdfe.outn
tran 1p @TSTOP@ @LIMIT@
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran sampled find slicer_diff at=@TSAMPLE@
echo "sampled_v = $&sampled"
.endc
.end
