* DFE tap weight against code
.include ../circuits/bias.sp
.include ../circuits/tia.sp
.include ../circuits/tia_dummy.sp
.include ../circuits/postamp.sp
.include ../circuits/summer.sp
.include ../circuits/tap_dac.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
bref vdda ibias i = 20u*(temper+273.15)/300.15
rref vdda ibias 1meg

* front end with no photocurrent, so the TIA sits at its trip point as the offset loop holds it
xtia iin vtia iin vdda 0 tia
cpd iin 0 200f
xdummy vref din din vdda 0 tia_dummy
xbias ibias isum idac iloop vdda 0 bias
xpa vtia vref pa_p pa_n vdda 0 postamp
xsum pa_p pa_n q qb tail_tap isum outp outn vdda 0 summer
xdac tail_tap tap4 tap3 tap2 tap1 tap0 idac vddd 0 tap_dac

* tap code and decision
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0
vq dq 0 0
vqb dqb 0 0
xiq q dq vddd vddd 0 0 inverter_bench
xiqb qb dqb vddd vddd 0 0 inverter_bench

.subckt inverter_bench out in vdd vpb vss vnb
xp out in vdd vpb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vnb sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inverter_bench

.control
set num_threads=1
op
let vh = v(vddd)
set vhi = "$&vh"
set wlist = ( )
set bad = ( )

* weight for each code
* Every op starts a new plot, so results are kept in shell lists between runs.
* The weight is taken as the amount subtracted from outp - outn when q goes from 0 to 1,
* so a tap with the intended polarity gives a positive weight.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit = $code
  foreach pin vt0 vt1 vt2 vt3 vt4
    let level = $vhi*(bit - 2*floor(bit/2))
    alter $pin dc = $&level
    let bit = floor(bit/2)
  end
  alter vq dc = $vhi
  alter vqb dc = 0
  op
  let diff0 = v(outp) - v(outn)
  let q0 = v(q)
  set d0 = "$&diff0"
  set ok0 = 0
  if q0 < 0.1*$vhi
    set ok0 = 1
  end
  alter vq dc = 0
  alter vqb dc = $vhi
  op
  let q1 = v(q)
  let weight = ($d0 - (v(outp) - v(outn)))/2*1e3
  set wlist = ( $wlist $&weight )
  if q1 < 0.9*$vhi
    set bad = ( $bad $code )
  end
  if $ok0 = 0
    set bad = ( $bad $code )
  end
end

* straight-line fit and steps
let w = vector(32)
let codes = vector(32)
let index = 0
foreach value $wlist
  let w[index] = $value
  let index = index + 1
end
let cmean = mean(codes)
let wmean = mean(w)
let tap_lsb_mv = mean((codes - cmean)*(w - wmean))/mean((codes - cmean)^2)
let tap_fs_mv = w[31]
let tap_zero_mv = w[0]
let steps = w[1,31] - w[0,30]
let tap_min_step_lsb = vecmin(steps)/tap_lsb_mv
let tap_max_step_lsb = vecmax(steps)/tap_lsb_mv
let tap_points = length(w)
echo "tap_bad_ops = $#bad"
echo "tap_points = $&tap_points"
echo "tap_lsb_mv = $&tap_lsb_mv"
echo "tap_fs_mv = $&tap_fs_mv"
echo "tap_zero_mv = $&tap_zero_mv"
echo "tap_min_step_lsb = $&tap_min_step_lsb"
echo "tap_max_step_lsb = $&tap_max_step_lsb"
set unit = _mv
let index = 0
while index < 32
  let wc = w[index]
  if index < 10
    echo "tap_w0$&index$unit = $&wc"
  else
    echo "tap_w$&index$unit = $&wc"
  end
  let index = index + 1
end
.endc
.end
