Smallest slicer input that sets the latch one UI after the opposite decision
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

.param istep = 0
.param qinit = 0

* photocurrent at its 10 uA mean for the operating point, then a step that sets the slicer input
ipd 0 iin pwl(0 10u 0.2n 10u 0.3n {10u + istep})

* clock behind 50 ohm, rising at 3.2 and 4 ns: the first edge makes the opposite decision, the
* second is tested, and q is read at the third
vclk clksrc 0 pulse(0 {vdd} 3175p 50p 50p 350p 800p)
rclk clksrc clk 50

* tap code 16
vt4 tap4 0 {vdd}
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

* decision before the first edge
.ic v(xrx.xdfe.q)={qinit} v(xrx.xdfe.qb)={vdd - qinit}

.control
set num_threads=1
* bisection steps on a bracket of up to 40 mV
set steps = 10
save clk vddd xrx.xdfe.ck xrx.xdfe.outp xrx.xdfe.outn xrx.xdfe.q

* slicer input before the first edge, at two photocurrent steps with q = 0 and at one with q = 1
alterparam qinit = 0
alterparam istep = 0
reset
tran 2p 3.1n
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran zero find slicer_diff at=3.05n
set zero_up = $&zero
let supply = v(vddd)[0]
set supply = $&supply
let q_start = v(xrx.xdfe.q)[0]
echo "min_input_q_up_start_v = $&q_start"
alterparam istep = 1u
reset
tran 2p 3.1n
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran one find slicer_diff at=3.05n
let gain = (one - $zero_up) / 1u
set gain = $&gain
alterparam qinit = $supply
alterparam istep = 0
reset
tran 2p 3.1n
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran zero find slicer_diff at=3.05n
set zero_down = $&zero
let q_start = v(xrx.xdfe.q)[0]
echo "min_input_q_down_start_v = $&q_start"
let half = $supply / 2
set half = $&half
let tap_step = $zero_up - $zero_down
let tap_step_mv = tap_step / 1m
echo "min_input_tap_step_mv = $&tap_step_mv"

* The first edge sees the tested input less the tap step, so the bracket stops 10 mV short of the
* step to keep that decision a real one at every corner.
let top_end = min(30m, tap_step - 10m)
set top_end = $&top_end
if $top_end lt 5m
  echo "tap step of $&tap_step_mv mV leaves no room for a bracket"
  quit 1
end

* Up is tested from q = 1: the first edge sees the input less the tap step and decides 0, so the
* tested edge meets a real 0 decision, and the input there is the wanted one. Down is the mirror.
* The first decision's tap step is still settling at the tested edge, so each side is trimmed once
* and the input is taken at the tested ck edge, where the slicer starts to sample. A decision
* counts where q is past half the supply at the next clk pin edge. A threshold on the wrong side
* of zero means an input of the other sign is decided wrong, so the figure is the larger magnitude.
set worst = 0
set worst_level = 0
foreach side 1 -1
  if $side gt 0
    alterparam qinit = $supply
    set zero = $zero_up
  else
    alterparam qinit = 0
    set zero = $zero_down
  end

* trim: the tested input for a drive aimed at 0 mV
  let drive = -1 * $zero / $gain
  set trial_drive = $&drive
  alterparam istep = $trial_drive
  reset
  tran 2p 4.1n
  let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
  meas tran t_clk when v(clk)=$half rise=2
  meas tran t_ck when v(xrx.xdfe.ck)=$half rise=1 td=$&t_clk
  meas tran trial find slicer_diff at=$&t_ck
  meas tran q_first find v(xrx.xdfe.q) at=$&t_clk
  if $side * (q_first - $half) gt 0
    echo "the first edge did not make the opposite decision, side $side"
    quit 1
  end
  set trial = $&trial

* bracket, then bisection on the tested input
  set bottom = -10m
  set top = $top_end
  foreach end $top $bottom
    let drive = $trial_drive + ($side * $end - $trial) / $gain
    alterparam istep = $&drive
    reset
    tran 1p 4.81n
    let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
    meas tran t_clk when v(clk)=$half rise=2
    meas tran t_ck when v(xrx.xdfe.ck)=$half rise=1 td=$&t_clk
    meas tran at_sample find slicer_diff at=$&t_ck
    let t_read = t_clk + 800p
    meas tran q_read find v(xrx.xdfe.q) at=$&t_read
    meas tran q_first find v(xrx.xdfe.q) at=$&t_clk
    if $side * (q_first - $half) gt 0
      echo "the first edge did not make the opposite decision, side $side"
      quit 1
    end
    let right = $side * (q_read - $half) gt 0
    if $end = $top
      if right = 0
        echo "no decision at $top V, side $side"
        quit 1
      end
      set top_input = $&at_sample
    else
      if right = 1
        echo "the latch already changes at $bottom V, side $side"
        quit 1
      end
    end
  end
  repeat $steps
    let middle = ($bottom + $top) / 2
    set middle = $&middle
    let drive = $trial_drive + ($side * $middle - $trial) / $gain
    alterparam istep = $&drive
    reset
    tran 1p 4.81n
    let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
    meas tran t_clk when v(clk)=$half rise=2
    meas tran t_ck when v(xrx.xdfe.ck)=$half rise=1 td=$&t_clk
    meas tran at_sample find slicer_diff at=$&t_ck
    let t_read = t_clk + 800p
    meas tran q_read find v(xrx.xdfe.q) at=$&t_read
    meas tran q_first find v(xrx.xdfe.q) at=$&t_clk
    if $side * (q_first - $half) gt 0
      echo "the first edge did not make the opposite decision, side $side"
      quit 1
    end
    if $side * (q_read - $half) gt 0
      set top = $middle
      set top_input = $&at_sample
    else
      set bottom = $middle
    end
  end
  let threshold = $side * $top_input / 1m
  set threshold_mv = $&threshold
  let magnitude = abs(threshold)
  if magnitude gt $worst
    set worst = $&magnitude
  end

* q at the next clk pin edge for an input 0.1 mV past the threshold
  let past = $top + 0.1m
  let drive = $trial_drive + ($side * past - $trial) / $gain
  alterparam istep = $&drive
  reset
  tran 1p 4.81n
  meas tran t_clk when v(clk)=$half rise=2
  let t_read = t_clk + 800p
  meas tran q_read find v(xrx.xdfe.q) at=$&t_read
  if $side gt 0
    let level = 100 * abs($supply - q_read) / $supply
  else
    let level = 100 * abs(q_read) / $supply
  end
  if level gt $worst_level
    set worst_level = $&level
  end
  if $side gt 0
    echo "min_input_up_mv = $threshold_mv"
    echo "min_input_up_q_level_pct = $&level"
  else
    echo "min_input_down_mv = $threshold_mv"
    echo "min_input_down_q_level_pct = $&level"
  end
end
let gain_mv_ua = $gain / 1k
echo "min_input_gain_mv_ua = $&gain_mv_ua"
echo "min_input_mv = $worst"
echo "q_level_pct = $worst_level"
.endc
.end
