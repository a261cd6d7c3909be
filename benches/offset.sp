Summer-plus-slicer offset at the summer input, by bisection on the decision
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

* photocurrent at its 10 uA mean for the operating point, then a step that moves the summer input.
* The offset loop is far too slow to follow the step within the run.
ipd 0 iin pwl(0 10u 0.2n 10u 0.3n {10u + istep})

* one sampling edge behind 50 ohm, held high so a slow decision completes
vclk clksrc 0 pulse(0 {vdd} 2975p 50p 50p 950p 100n)
rclk clksrc clk 50

* tap off, so the previous decision does not matter
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

* latch state known at the operating point, so no metastable latch shares charge with the tap
.ic v(xrx.xdfe.q)=0 v(xrx.xdfe.qb)={vdd}

.control
set num_threads=1
save xrx.xdfe.sb xrx.xdfe.rb xrx.pa_p xrx.pa_n
set low = -6u
set high = 6u

* the decision must differ at the ends of the range
foreach end $low $high
  alterparam istep = $end
  reset
  tran 10p 3.9n
  let set_side = v(xrx.xdfe.rb)[length(time) - 1] - v(xrx.xdfe.sb)[length(time) - 1]
  if abs(set_side) < 0.5
    echo "no decision at $end A"
    quit 1
  end
  if $end < 0
    if set_side > 0
      echo "the offset is beyond a -6 uA step"
      quit 1
    end
  else
    if set_side < 0
      echo "the offset is beyond a +6 uA step"
      quit 1
    end
  end
end

* bisection to 6 nA of photocurrent, about 0.07 mV at the summer input; a point the slicer cannot
* resolve within 0.9 ns is the trip point
repeat 11
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam istep = $middle
  reset
  tran 10p 3.9n
  let set_side = v(xrx.xdfe.rb)[length(time) - 1] - v(xrx.xdfe.sb)[length(time) - 1]
  if abs(set_side) < 0.5
    set low = $middle
    set high = $middle
  else
    if set_side > 0
      set high = $middle
    else
      set low = $middle
    end
  end
end

* refer the trip point to the summer input, just before the edge
let middle = ($low + $high) / 2
alterparam istep = $&middle
reset
tran 10p 2.95n
let offset = (v(xrx.pa_p)[length(time) - 1] - v(xrx.pa_n)[length(time) - 1]) / 1m
echo "offset_mv = $&offset"
.endc
.end
