DFE loop delay of the drawn cell alone, clk pin to the summer output within 10% of its final tap step
.include ../circuits/summer.sp
.include ../circuits/tap_dac.sp
.include ../circuits/slicer.sp
.include ../circuits/sr_latch.sp
.include ../circuits/clock_buffer.sp
.include ../circuits/dfe_loop.sp

.param vin = 0
.param tedge = 3n
* The post-amplifier's outputs sit 0.25 to 0.6 V under vdda over the corners; 0.45 V is taken here.
.param vcm = {vdd - 0.45}

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* post-amplifier outputs behind their load resistors, with the top level's wire
vsourcep sourcep 0 {vcm + vin / 2}
vsourcen sourcen 0 {vcm - vin / 2}
xloadp sourcep inp vss sky130_fd_pr__res_high_po w=2.85 l=4.1
xloadn sourcen inn vss sky130_fd_pr__res_high_po w=2.85 l=4.1
cwirep inp 0 15f
cwiren inn 0 15f

* PTAT bias currents into the pins, 1 Mohm sources
bsum vdda isum i = 20u*(temper+273.15)/300.15
rsum vdda isum 1meg
bdac vdda idac i = 10u*(temper+273.15)/300.15
rdac vdda idac 1meg

* one sampling edge behind 50 ohm, with the top level's clk wire
vclk clksrc 0 pulse(0 {vdd} {tedge - 25p} 50p 50p 350p 100n)
rclk clksrc clk 50
cclk clk 0 20f

* tap code 16
vt4 tap4 0 {vdd}
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

xdfe inp inn clk tap4 tap3 tap2 tap1 tap0 isum idac dout vdda vddd vss dfe_loop
cdout dout 0 20f

* previous decision 0
.ic v(xdfe.q)=0 v(xdfe.qb)={vdd}

.control
set num_threads=1
save clk xdfe.ck xdfe.sb xdfe.q xdfe.qb xdfe.outp xdfe.outn

* slicer input before the edge at two input levels
alterparam vin = 0
reset
tran 5p 2.9n
let slicer_diff = v(xdfe.outp) - v(xdfe.outn)
meas tran zero find slicer_diff at=2.9n
set zero = $&zero
alterparam vin = 10m
reset
tran 5p 2.9n
let slicer_diff = v(xdfe.outp) - v(xdfe.outn)
meas tran ten find slicer_diff at=2.9n
set ten = $&ten
let gain = ($ten - $zero) / 10m
let drive = (10m - $zero) / gain
set summer_gain = $&gain
alterparam vin = $&drive
reset

* decision 1 with 10 mV at the slicer input
tran 1p 5n
let slicer_diff = v(xdfe.outp) - v(xdfe.outn)
let supply = v(xdfe.q)[0] + v(xdfe.qb)[0]
let half = supply / 2
meas tran before find slicer_diff at=2.95n
meas tran after find slicer_diff at=5n
let step = before - after
let level = before - 0.9 * step
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_ck when v(xdfe.ck)=$&half rise=1
meas tran t_slice when v(xdfe.sb)=$&half fall=1
let qhigh = supply - 50m
meas tran t_qhigh when v(xdfe.q)=$&qhigh rise=1
meas tran t_qblow when v(xdfe.qb)=50m fall=1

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
echo "summer_gain = $summer_gain"
.endc
.end
