* Slicer input-referred offset by a slow differential ramp
.include ../../circuits/clock_buffer.sp
.include ../../circuits/slicer.sp
.include ../../circuits/sr_latch.sp

.param cm=1.3
.param range=0.015
.param tstart=2n
.param tramp=160n

vdd vddd 0 {vdd}

* clock pin
vclk clksrc 0 pulse(0 {vdd} 0.4n 50p 50p 350p 800p)
rclk clksrc clk 50

* summer stand-in, ramp from -range to +range
vinp pinp 0 pwl(0 {cm-range/2} {tstart} {cm-range/2} {tstart+tramp} {cm+range/2})
vinn pinn 0 pwl(0 {cm+range/2} {tstart} {cm+range/2} {tstart+tramp} {cm-range/2})
rinp pinp inp 1.4k
rinn pinn inn 1.4k

xbuf clk ck vddd 0 clock_buffer
xslc inp inn ck sb rb vddd 0 slicer
xlat sb rb q qb tq tqb dout vddd 0 sr_latch

* tap pair and wire
vtapd tapd 0 1.2
vtaps taps 0 0.5
xtapq tapd q taps 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtapqb tapd qb taps 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwq q 0 10f
cwqb qb 0 10f
cdout dout 0 20f

.control
set num_threads=1
save clk ck dout vddd
tran 2p 163n
meas tran rail avg v(vddd) from=1n to=163n
let half = rail/2

* first high decision, then the clk edge that sampled it
let tdec = -1
let tbuf = -1
let tclk = -1
meas tran tdec when v(dout)=$&half rise=1 td=2n
meas tran tbuf when v(ck)=$&half rise=1 td=1n
meas tran tclk when v(clk)=$&half rise=1 td=1n
if (tdec gt 0) and (tbuf gt 0) and (tclk gt 0)
  let edge = floor((tdec - 0.5e-9)/0.8e-9)
  let tsample = 0.4e-9 + 0.8e-9*edge + (tbuf - tclk)
  let step = 2*0.015*0.8e-9/160e-9
  let offset_mv = 1e3*(-0.015 + 2*0.015*(tsample - 2e-9)/160e-9 - step/2)
  echo "offset_mv = $&offset_mv"
else
  echo "offset_failed: no decision change within the ramp"
end
.endc
.end
