DFE loop delay in the receiver, tap code @CODE@, decision to @DECISION@
.include @HEADER@
.include @NETLIST@
@SCHEMATICS@
.include @ROOT@/circuits/rx_frontend.sp

* supplies apart, so a run can set vdda and vddd on their own
vdda vdda 0 @VDDA@
vddd vddd 0 @VDDD@
vss vss 0 0
bref vdda ibias i = 20u*(temper+273.15)/300.15
rref vdda ibias 1meg
cpd iin 0 200f
xrx iin clk ibias tap4 tap3 tap2 tap1 tap0 dout vdda vddd vss rx_frontend
cdout dout 0 20f

.param istep = 0
.param previous = @PREVIOUS@
.param running = 0
.param tedge = @TEDGE@

* photocurrent at its 10 uA mean for the operating point, then a step that sets the slicer input.
* The offset loop is far too slow to follow the step within the run.
ipd 0 iin pwl(0 10u 0.2n 10u 0.3n {10u + istep})

* sampling edge at tedge behind 50 ohm, and one UI earlier a first edge in the running case
vclkfirst clksrc clkmid pulse(0 {@VDDD@ * running} {tedge - 825p} 50p 50p 350p 100n)
vclk clkmid 0 pulse(0 @VDDD@ {tedge - 25p} 50p 50p 350p 100n)
rclk clksrc clk 50

* tap code @CODE@
vt4 tap4 0 @TAP4@
vt3 tap3 0 @TAP3@
vt2 tap2 0 @TAP2@
vt1 tap1 0 @TAP1@
vt0 tap0 0 @TAP0@

* previous decision
.ic v(xrx.xdfe.q)={@VDDD@ * previous} v(xrx.xdfe.qb)={@VDDD@ * (1 - previous)}

.control
set num_threads=1
save clk xrx.xdfe.ck xrx.xdfe.sb xrx.xdfe.rb xrx.xdfe.q xrx.xdfe.qb xrx.xdfe.outp xrx.xdfe.outn

* static slicer input at two photocurrent steps
reset
tran 2p 3.91n 0 @LIMIT@
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran zero find slicer_diff at=3.9n
set zero = $&zero
let half = (v(xrx.xdfe.q)[0] + v(xrx.xdfe.qb)[0]) / 2
set half = $&half
alterparam istep = 1u
reset
tran 2p 3.91n 0 @LIMIT@
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran one find slicer_diff at=3.9n
let gain = (one - $zero) / 1u
set gain = $&gain
let drive = (@TARGET@ - $zero) / gain
set drive = $&drive
echo "zero = $zero"
echo "gain = $gain"
echo "drive = $drive"

* isolated edge, the previous decision from the initial condition
alterparam istep = $drive
reset
tran 1p @TSTOP@ 0 @LIMIT@
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
wrdata isolated.txt v(clk) v(xrx.xdfe.ck) v(xrx.xdfe.sb) v(xrx.xdfe.rb) v(xrx.xdfe.q) v(xrx.xdfe.qb) slicer_diff

* Running case: a first edge one UI ahead decides the other way against about twice the tap
* weight. Its tap step is still settling at the timed edge, so the drive is trimmed once for the
* target at the timed ck edge, where the slicer starts to sample.
alterparam running = 1
alterparam previous = @OTHER@
reset
tran 2p @TTRIAL@ 0 @LIMIT@
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran t_ck when v(xrx.xdfe.ck)=$half rise=1 td=@TFROM@
meas tran trial find slicer_diff at=$&t_ck
let drive = $drive + (@TARGET@ - trial) / $gain
set drive = $&drive
echo "running_drive = $drive"
alterparam istep = $drive
reset
tran 1p @TSTOP@ 0 @LIMIT@
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
wrdata running.txt v(clk) v(xrx.xdfe.ck) v(xrx.xdfe.sb) v(xrx.xdfe.rb) v(xrx.xdfe.q) v(xrx.xdfe.qb) slicer_diff
.endc
.end
