Slicer kick on its own input: static input, clock running
.include ../circuits/bias.sp
.include ../circuits/tia.sp
.include ../circuits/tia_dummy.sp
.include ../circuits/postamp.sp
.include ../circuits/offset_loop.sp
.include ../circuits/summer.sp
.include ../circuits/tap_dac.sp
.include ../circuits/preamp.sp
.include ../circuits/slicer.sp
.include ../circuits/sr_latch.sp
.include ../circuits/clock_buffer.sp
.include ../circuits/dfe_loop.sp
.include ../circuits/rx_frontend.sp
.include dfe_fixture.sp

* photocurrent at its 10 uA mean for the operating point, then a 2 uA step: about 30 mV at the slicer
ipd 0 iin pwl(0 10u 0.2n 10u 0.3n 12u)

* clock behind 50 ohm; the third edge, at 4.6 ns, is measured, after two decisions of the same sign
vclk clksrc 0 pulse(0 {vdd} 2975p 50p 50p 350p 800p)
rclk clksrc clk 50

* tap off
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

.control
set num_threads=1
save clk vddd xrx.xdfe.outp xrx.xdfe.outn xrx.xdfe.sb xrx.xdfe.rb
tran 1p 5.4n
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
let half = v(vddd)[0] / 2
meas tran t_clk when v(clk)=$&half rise=3
meas tran t_decided when v(xrx.xdfe.sb)=$&half fall=3

* the dip is read from the clk pin edge until the slicer has decided; later kicks do not move this decision
let t_before = t_clk - 20p
meas tran before find slicer_diff at=$&t_before
meas tran lowest min slicer_diff from=$&t_clk to=$&t_decided
let kick = 100 * (1 - lowest / before)
let decided_ps = (t_decided - t_clk) / 1p
let before_mv = before / 1m
echo "kick_pct = $&kick"
echo "kick_input_mv = $&before_mv"
echo "kick_window_ps = $&decided_ps"
.endc
.end
