Tap weight of every code at the slicer input, through the drawn loop
.include @HEADER@
.include @NETLIST@
@SCHEMATICS@
.include @ROOT@/circuits/rx_frontend.sp
.include @ROOT@/benches/dfe_fixture.sp

* photocurrent at the mean, clock low so that the slicer rests in precharge
ipd 0 iin dc @MEAN@
vclk clksrc 0 0
rclk clksrc clk 50

vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

* The latch outputs are labelled nets of the drawn cell, so sources can hold them at the rails
* while the tap pair and DAC are simulated from the extraction.
vq xrx.xdfe.q 0 0
vqb xrx.xdfe.qb 0 {vdd}

.control
set num_threads=1
op
let high = v(vddd)
set high = "$&high"
set suffix = _mv

* weight of each code: half the fall of outp - outn as q goes from 0 to 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit = $code
  foreach pin vt0 vt1 vt2 vt3 vt4
    let level = $high*(bit - 2*floor(bit/2))
    alter $pin dc = $&level
    let bit = floor(bit/2)
  end
  alter vq dc = 0
  alter vqb dc = $high
  op
  let low_diff = v(xrx.xdfe.outp) - v(xrx.xdfe.outn)
  set low_diff = "$&low_diff"
  alter vq dc = $high
  alter vqb dc = 0
  op
  let weight = ($low_diff - (v(xrx.xdfe.outp) - v(xrx.xdfe.outn)))/2*1e3
  if $code < 10
    echo "tap_w0$code$suffix = $&weight"
  else
    echo "tap_w$code$suffix = $&weight"
  end
end
.endc
.end
