* DFE summer input offset
.include ../../circuits/summer.sp
.include ../../circuits/tap_dac.sp

vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
vddd vddd 0 {vdd}

* inputs at the post-amplifier common mode
* The offset loop nulls the post-amplifier output, so the summer inputs are driven equal here.
vcm cm 0 {vdd - 0.4}
vinp inp_src cm 0
einn inn_src cm inp_src cm -1
rinp inp_src inp 600
rinn inn_src inn 600

xsum inp inn q qb tail_tap isum outp outn vdda 0 summer
xdac tail_tap tap4 tap3 tap2 tap1 tap0 idac vddd 0 tap_dac

* bias references
bsum vbias isum i = 20u*(temper+273.15)/300.15
rsum vbias isum 1meg
bdac vbias idac i = 10u*(temper+273.15)/300.15
rdac vbias idac 1meg

* tap off, q low
vt4 tap4 0 0
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0
vq dq 0 {vdd}
vqb dqb 0 0
xiq q dq vddd vddd 0 0 inverter_bench
xiqb qb dqb vddd vddd 0 0 inverter_bench

* slicer input pair as load
vsl slc 0 0.5
xslp slc outp slc 0 sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsln slc outn slc 0 sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwp outp 0 10f
cwn outn 0 10f

.subckt inverter_bench out in vdd vpb vss vnb
xp out in vdd vpb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vnb sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inverter_bench

.control
set num_threads=1

* input for a balanced output
dc vinp -0.03 0.03 0.0005
let diff = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let sum_offset_mv = 1e6
meas dc cross when diff=0 rise=1
if cross > -1
  let sum_offset_mv = cross*2e3
end
meas dc d_lo find diff at=-0.01
meas dc d_hi find diff at=0.01
let sum_dc_gain = (d_hi - d_lo)/0.04
echo "sum_offset_mv = $&sum_offset_mv"
echo "sum_dc_gain = $&sum_dc_gain"
.endc
.end
