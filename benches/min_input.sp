Smallest slicer input that still sets the latch, from the opposite previous decision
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
.param qinit = 0

* photocurrent at its 10 uA mean for the operating point, then a step that sets the slicer input
ipd 0 iin pwl(0 10u 0.2n 10u 0.3n {10u + istep})

* one sampling edge behind 50 ohm
vclk clksrc 0 pulse(0 {vdd} 3975p 50p 50p 350p 100n)
rclk clksrc clk 50

* tap code 16, so the previous decision loads the summer outputs unequally, as in the loop
vt4 tap4 0 {vdd}
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

* previous decision
.ic v(xrx.xdfe.q)={qinit} v(xrx.xdfe.qb)={vdd - qinit}

.control
set num_threads=1
save clk vddd xrx.xdfe.outp xrx.xdfe.outn xrx.xdfe.q xrx.xdfe.qb

* slicer input before the edge at two photocurrent steps, and with the other previous decision
alterparam qinit = 0
alterparam istep = 0
reset
tran 2p 3.9n
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran zero find slicer_diff at=3.9n
set zero_up = $&zero
let supply = v(vddd)[0]
set supply = $&supply
let q_start = v(xrx.xdfe.q)[0]
echo "min_input_q_up_start_v = $&q_start"
alterparam istep = 1u
reset
tran 2p 3.9n
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran one find slicer_diff at=3.9n
let gain = (one - $zero_up) / 1u
set gain = $&gain
alterparam qinit = $supply
alterparam istep = 0
reset
tran 2p 3.9n
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran zero find slicer_diff at=3.9n
set zero_down = $&zero
let q_start = v(xrx.xdfe.q)[0]
echo "min_input_q_down_start_v = $&q_start"

* bisection on the input, each way
* A decision counts where q is past half the supply one clock period after the clk pin edge,
* when the next bit is sampled. Up starts from q = 0 and down from q = 1. A threshold on the
* wrong side of zero is a wrong decision for an input of the other sign, so the figure is the
* larger magnitude of the two.
set worst = 0
let half = $supply / 2
set half = $&half
foreach side 1 -1
  if $side > 0
    alterparam qinit = 0
    set zero = $zero_up
  else
    alterparam qinit = $supply
    set zero = $zero_down
  end
  set low = -5m
  set top_end = 10m
  set lowest_right = 0
  foreach end $top_end $low
    let drive = ($side * $end - $zero) / $gain
    alterparam istep = $&drive
    reset
    tran 1p 4.85n
    meas tran t_clk when v(clk)=$half rise=1
    let t_read = t_clk + 800p
    meas tran q_read find v(xrx.xdfe.q) at=$&t_read
    let right = $side * (q_read - $supply / 2) > 0
    if $end = $top_end
      if right = 0
        echo "no decision at 10 mV, side $side"
        quit 1
      end
    else
      if right = 1
        set lowest_right = 1
      end
    end
  end
  if $lowest_right = 1
    echo "the latch already changes at -5 mV, side $side"
    quit 1
  end
  set bottom = $low
  set top = $top_end
  repeat 13
    let middle = ($bottom + $top) / 2
    set middle = $&middle
    let drive = ($side * $middle - $zero) / $gain
    alterparam istep = $&drive
    reset
    tran 1p 4.85n
    meas tran t_clk when v(clk)=$half rise=1
    let t_read = t_clk + 800p
    meas tran q_read find v(xrx.xdfe.q) at=$&t_read
    if $side * (q_read - $supply / 2) > 0
      set top = $middle
    else
      set bottom = $middle
    end
  end

* the slicer input at the threshold, measured, since the front end is not quite linear over the step
  let drive = ($side * $top - $zero) / $gain
  alterparam istep = $&drive
  reset
  tran 2p 3.9n
  let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
  meas tran at_top find slicer_diff at=3.9n
  let threshold_mv = $side * at_top / 1m
  if $side > 0
    echo "min_input_up_mv = $&threshold_mv"
  else
    echo "min_input_down_mv = $&threshold_mv"
  end
  if abs(threshold_mv) > $worst
    let magnitude = abs(threshold_mv)
    set worst = $&magnitude
  end
end
let gain_mv_ua = $gain / 1k
echo "min_input_gain_mv_ua = $&gain_mv_ua"
echo "min_input_mv = $worst"
.endc
.end
