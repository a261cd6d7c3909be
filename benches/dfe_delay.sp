DFE loop delay, clk pin to the summer output within 10% of its final tap step
.include ../circuits/bias.sp
.include ../circuits/tia.sp
.include ../circuits/tia_dummy.sp
.include ../circuits/postamp.sp
.include ../circuits/offset_loop.sp
.include ../circuits/summer.sp
.include ../circuits/tap_dac.sp
.include ../circuits/slicer.sp
.include ../circuits/sr_latch.sp
.include ../circuits/clock_buffer.sp
.include ../circuits/dfe_loop.sp
.include ../circuits/rx_frontend.sp
.include dfe_fixture.sp

.param istep = 0
.param tedge = 4n

* photocurrent at its 10 uA mean for the operating point, then a step that sets the slicer input.
* The offset loop is far too slow to follow the step within the run.
ipd 0 iin pwl(0 10u 0.2n 10u 0.3n {10u + istep})

* one sampling edge behind 50 ohm
vclk clksrc 0 pulse(0 {vdd} {tedge - 25p} 50p 50p 350p 100n)
rclk clksrc clk 50

* tap code 16
vt4 tap4 0 {vdd}
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

* previous decision 0
.ic v(xrx.xdfe.q)=0 v(xrx.xdfe.qb)={vdd}

.control
set num_threads=1
save clk xrx.xdfe.ck xrx.xdfe.sb xrx.xdfe.rb xrx.xdfe.q xrx.xdfe.qb xrx.xdfe.outp xrx.xdfe.outn

* slicer input before the edge at two photocurrent steps
alterparam istep = 0
reset
tran 2p 3.9n
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran zero find slicer_diff at=3.9n
set zero = $&zero
alterparam istep = 1u
reset
tran 2p 3.9n
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran one find slicer_diff at=3.9n
meas tran one_early find slicer_diff at=3.4n
set one = $&one
let gain = ($one - $zero) / 1u
let drive = (10m - $zero) / gain
let drift = abs(one - one_early) / 1m
let gain_mv_ua = gain / 1k
echo "settle_drift_mv = $&drift"
echo "slicer_gain_mv_ua = $&gain_mv_ua"
alterparam istep = $&drive
reset

* decision 1 with 10 mV at the slicer input
tran 1p 6n
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
let supply = v(xrx.xdfe.q)[0] + v(xrx.xdfe.qb)[0]
let half = supply / 2
meas tran before find slicer_diff at=3.95n
meas tran after find slicer_diff at=6n
let step = before - after
let level = before - 0.9 * step
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_ck when v(xrx.xdfe.ck)=$&half rise=1
meas tran t_slice when v(xrx.xdfe.sb)=$&half fall=1
let qhigh = supply - 50m
meas tran t_qhigh when v(xrx.xdfe.q)=$&qhigh rise=1
meas tran t_qblow when v(xrx.xdfe.qb)=50m fall=1

* a correct tap pulls outp below outn after a 1; the step is timed in whichever direction it went
if step > 0
  meas tran t_tap when slicer_diff=$&level fall=1
else
  meas tran t_tap when slicer_diff=$&level rise=1
end
let t_latch = max(t_qhigh, t_qblow)
let delay = (t_tap - t_clk) / 1p
let buffer = (t_ck - t_clk) / 1p
let slice = (t_slice - t_ck) / 1p
let latch = (t_latch - t_slice) / 1p
let settle = (t_tap - t_latch) / 1p
let input_mv = before / 1m
let step_mv = step / 1m
echo "delay_ps = $&delay"
echo "clock_buffer_ps = $&buffer"
echo "slicer_ps = $&slice"
echo "latch_ps = $&latch"
echo "summer_ps = $&settle"
echo "slicer_input_mv = $&input_mv"
echo "tap_step_mv = $&step_mv"
.endc
.end
