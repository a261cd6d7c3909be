Start-up from a supply ramp with 10 uA of photocurrent, clock low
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

.param tramp = 2u

* supplies ramped from zero, PTAT reference
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
bref vdda ibias i = 20u*(temper+273.15)/300.15
rref vdda ibias 1meg

* photodiode at its 10 uA mean
ipd 0 iin dc 10u
cpd iin 0 200f

* clock low, tap off
vclk clksrc 0 0
rclk clksrc clk 50
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

xrx iin clk ibias tap4 tap3 tap2 tap1 tap0 dout vdda vddd vss rx_frontend
cdout dout 0 20f

.control
set num_threads=1
save xrx.pa_p xrx.pa_n xrx.xdfe.outp xrx.xdfe.outn
tran 5n 150u 0 20n
let post_diff = v(xrx.pa_p) - v(xrx.pa_n)
let final = post_diff[length(post_diff) - 1]
let error = abs(post_diff - final)
meas tran late_error max error from=140u to=150u
if late_error > 1m
  echo "the post-amplifier output is still moving at the end of the run"
  quit 1
end
meas tran ramp_error max error from=2u to=150u
if ramp_error < 5m
  let settle = 0
else
  meas tran t_settle when error=5m fall=last
  let settle = (t_settle - 2u) / 1u
end
let residual = (v(xrx.xdfe.outp)[length(post_diff) - 1] - v(xrx.xdfe.outn)[length(post_diff) - 1]) / 1m
let final_mv = final / 1m
echo "settle_us = $&settle"
echo "post_offset_mv = $&final_mv"
echo "residual_mv = $&residual"
.endc
.end
