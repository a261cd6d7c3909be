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
.param qinit = 0
.param running = 0
.param tedge = 4n

* photocurrent at its 10 uA mean for the operating point, then a step that sets the slicer input.
* The offset loop is far too slow to follow the step within the run.
ipd 0 iin pwl(0 10u 0.2n 10u 0.3n {10u + istep})

* sampling edge at tedge behind 50 ohm, and one UI earlier a first edge in the running case
vclkfirst clksrc clkmid pulse(0 {vdd * running} {tedge - 825p} 50p 50p 350p 100n)
vclk clkmid 0 pulse(0 {vdd} {tedge - 25p} 50p 50p 350p 100n)
rclk clksrc clk 50

* tap code 16
vt4 tap4 0 {vdd}
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

* previous decision
.ic v(xrx.xdfe.q)={qinit} v(xrx.xdfe.qb)={vdd - qinit}

.control
set num_threads=1
save clk xrx.xdfe.ck xrx.xdfe.sb xrx.xdfe.q xrx.xdfe.qb xrx.xdfe.outp xrx.xdfe.outn

* slicer input before the edge at two photocurrent steps, previous decision 0
alterparam running = 0
alterparam qinit = 0
alterparam istep = 0
reset
tran 2p 3.91n
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran zero find slicer_diff at=3.9n
set zero = $&zero
let supply = v(xrx.xdfe.q)[0] + v(xrx.xdfe.qb)[0]
set supply = $&supply
let q_start = v(xrx.xdfe.q)[0]
echo "q_start_v = $&q_start"
alterparam istep = 1u
reset
tran 2p 3.91n
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
meas tran one find slicer_diff at=3.9n
meas tran one_early find slicer_diff at=3.4n
let gain = (one - $zero) / 1u
set gain = $&gain
let drive = (10m - $zero) / gain
set drive = $&drive
let drift = abs(one - one_early) / 1m
let gain_mv_ua = gain / 1k
echo "settle_drift_mv = $&drift"
echo "slicer_gain_mv_ua = $&gain_mv_ua"

* Running case: q starts at 1, and a first edge one UI before the timed one decides 0 against
* about twice the tap weight, so the timed edge meets the state that a real decision leaves. The
* first decision's tap step is still settling at the timed edge, so the drive is trimmed once for
* 10 mV at the timed ck edge, where the slicer starts to sample.
alterparam running = 1
alterparam qinit = $supply
alterparam istep = $drive
reset
tran 2p 4.2n
let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
let half = $supply / 2
let t_from = 3.9n
meas tran t_ck when v(xrx.xdfe.ck)=$&half rise=1 td=$&t_from
meas tran trial find slicer_diff at=$&t_ck
let drive = $drive + (10m - trial) / $gain
set running_drive = $&drive

* isolated edge from q = 0, then the running case
foreach running 0 1
  alterparam running = $running
  if $running = 1
    alterparam qinit = $supply
    alterparam istep = $running_drive
  else
    alterparam qinit = 0
    alterparam istep = $drive
  end
  reset
  tran 1p 5n
  let slicer_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
  let half = $supply / 2
  let t_from = 3.9n
  meas tran t_clk when v(clk)=$&half rise=1 td=$&t_from
  meas tran t_ck when v(xrx.xdfe.ck)=$&half rise=1 td=$&t_clk
  meas tran t_precharge when v(xrx.xdfe.ck)=$&half fall=1 td=$&t_ck
  let t_final = t_ck + 800p
  meas tran q_final find v(xrx.xdfe.q) at=$&t_final
  let t_before = t_clk - 50p
  meas tran before find slicer_diff at=$&t_before
  meas tran q_before find v(xrx.xdfe.q) at=$&t_before
  meas tran at_sample find slicer_diff at=$&t_ck
  if $running = 1
    let input_mv = at_sample / 1m
    echo "running_first_q_v = $&q_before"
    let before = $static_before + ($running_drive - $drive) * $gain
  else
    let input_mv = before / 1m
    set static_before = $&before
  end

* a wrong decision leaves the timing measures without an edge, so it is reported instead
  if q_before gt half
    echo "q was not 0 before the timed edge, running $running"
  end
  if q_final lt half
    echo "no decision 1 at the timed edge with $&input_mv mV, running $running"
  end
  if q_final ge half and q_before le half
    meas tran t_slice when v(xrx.xdfe.sb)=$&half fall=1 td=$&t_ck
    let qhigh = $supply - 50m
    meas tran t_qhigh when v(xrx.xdfe.q)=$&qhigh rise=1 td=$&t_ck
    meas tran t_qblow when v(xrx.xdfe.qb)=50m fall=1 td=$&t_ck

* end point
* The final value is read at the next sampling instant, one period after the timed ck edge: it
* is what the next decision sees, and no edge follows in this bench. The end point is the last
* entry into the band of 10% of the step around it. When ck falls, the precharge kicks the summer
* outputs by about as much as the band, which is the slicer's kickback rather than the tap
* settling, so if the output is inside the band by then the search ends there. If not, the step
* is still moving and the search runs to the final value, kick and all.
    meas tran final find slicer_diff at=$&t_final
    meas tran at_precharge find slicer_diff at=$&t_precharge
    let step = before - final
    let band = 0.1 * abs(step)
    if abs(at_precharge - final) le band
      let t_end = t_precharge
    else
      let t_end = t_final
    end
    let held = slicer_diff * (time le t_end) + final * (time gt t_end)
    let distance = abs(held - final)
    meas tran t_tap when distance=$&band cross=last td=$&t_clk
    let held_all = slicer_diff * (time le t_final) + final * (time gt t_final)
    let distance_all = abs(held_all - final)
    meas tran t_settled when distance_all=$&band cross=last td=$&t_clk

    let t_latch = max(t_qhigh, t_qblow)
    let delay = (t_tap - t_clk) / 1p
    let settled = (t_settled - t_clk) / 1p
    let buffer = (t_ck - t_clk) / 1p
    let slice = (t_slice - t_ck) / 1p
    let latch = (t_latch - t_slice) / 1p
    let settle = (t_tap - t_latch) / 1p
    let precharge = (t_precharge - t_clk) / 1p
    let step_mv = step / 1m
    if $running = 1
      echo "running_delay_ps = $&delay"
      echo "running_settled_ps = $&settled"
      echo "running_slicer_ps = $&slice"
      echo "running_slicer_input_mv = $&input_mv"
      echo "running_tap_step_mv = $&step_mv"
    else
      echo "delay_ps = $&delay"
      echo "settled_ps = $&settled"
      echo "clock_buffer_ps = $&buffer"
      echo "slicer_ps = $&slice"
      echo "latch_ps = $&latch"
      echo "summer_ps = $&settle"
      echo "precharge_ps = $&precharge"
      echo "slicer_input_mv = $&input_mv"
      echo "tap_step_mv = $&step_mv"
    end
  end
end
.endc
.end
