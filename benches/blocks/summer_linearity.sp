* DFE summer gain, compression and output common mode
.include ../../circuits/summer.sp
.include ../../circuits/tap_dac.sp

vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
vddd vddd 0 {vdd}

* inputs at the post-amplifier common mode, behind its 600 ohm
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

.subckt inverter_bench out in vdd vpb vss vnb
xp out in vdd vpb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vnb sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inverter_bench

.control
set num_threads=1

* operating point
op
let out_common = (v(outp) + v(outn))/2
let drop = v(vdda) - out_common
let tail_v = v(xsum.sp)
let supply_ua = -i(vdda)*1e6
echo "out_common_v = $&out_common"
echo "drop_v = $&drop"
echo "tail_v = $&tail_v"
echo "vdda_ua = $&supply_ua"

* transfer; vinp carries half the differential input
dc vinp -0.1 0.1 0.0025
let diff = v(outp) - v(outn)
meas dc d_lo find diff at=-0.005
meas dc d_hi find diff at=0.005
meas dc d_100 find diff at=0.05
meas dc d_m100 find diff at=-0.05
meas dc d_150 find diff at=0.075
meas dc d_m150 find diff at=-0.075
let small_gain = (d_hi - d_lo)/0.02
let compression_100_pct = 100*(1 - (d_100 - d_m100)/(0.2*small_gain))
let compression_150_pct = 100*(1 - (d_150 - d_m150)/(0.3*small_gain))
echo "small_gain = $&small_gain"
echo "compression_100_pct = $&compression_100_pct"
echo "compression_150_pct = $&compression_150_pct"
.endc
.end
