Summer-plus-slicer offset at the summer input, by bisection on the decision
.include ../circuits/tia.sp
.include ../circuits/tia_dummy.sp
.include ../circuits/postamp.sp
.include ../circuits/summer.sp
.include ../circuits/tap_dac.sp
.include ../circuits/slicer.sp
.include ../circuits/sr_latch.sp
.include ../circuits/clock_buffer.sp
.include ../circuits/dfe_loop.sp
.include dfe_fixture.sp

.param vin = 0

* signal at the post-amplifier gate, a 1 for positive vin as photocurrent lowers the TIA output
vsignal vref gate_p dc {vin}

* one sampling edge behind 50 ohm, held high so a slow decision completes
vclk clksrc 0 pulse(0 {vdd} 975p 50p 50p 950p 100n)
rclk clksrc clk 50

* tap off, so the previous decision does not matter
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

* latch state known at the operating point, so no metastable latch shares charge with the tap
.ic v(xdfe.q)=0 v(xdfe.qb)={vdd}

.control
set num_threads=1
save xdfe.sb xdfe.rb inp inn
set low = -30m
set high = 31m

* the decision must differ at the ends of the range
foreach end $low $high
  alterparam vin = $end
  reset
  tran 2p 1.9n
  let set_side = v(xdfe.rb)[length(time) - 1] - v(xdfe.sb)[length(time) - 1]
  if abs(set_side) < 0.5
    echo "no decision at $end V"
    quit 1
  end
  if $end < 0
    if set_side > 0
      echo "the offset is beyond -30 mV"
      quit 1
    end
  else
    if set_side < 0
      echo "the offset is beyond +31 mV"
      quit 1
    end
  end
end

* bisection to 0.06 mV at the post-amplifier gate; a point the slicer cannot resolve within 0.9 ns
* is the trip point
repeat 10
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam vin = $middle
  reset
  tran 2p 1.9n
  let set_side = v(xdfe.rb)[length(time) - 1] - v(xdfe.sb)[length(time) - 1]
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

* refer the trip point to the summer input
let middle = ($low + $high) / 2
alterparam vin = $&middle
reset
tran 2p 0.9n
let offset = (v(inp)[length(time) - 1] - v(inn)[length(time) - 1]) / 1m
echo "offset_mv = $&offset"
.endc
.end
