* Dummy TIA loop gain
.include ../../circuits/tia.sp

* supplies
vdda vdda 0 {vdd}
vss vss 0 0

* The dummy core and its loads are placed here as in tia_dummy, so that its
* loop can be opened at the feedback point.
xcore din dout dfb vdda vss tia fingers=1
xcin din vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrlp dout vref vss sky130_fd_pr__res_high_po w=0.35 l=200
xclpt vdda vref sky130_fd_pr__cap_mim_m3_1 w=44.1 l=44.1
xclpb vref vss sky130_fd_pr__cap_mim_m3_1 w=54.25 l=54.25

* loop break at the feedback point
vinj dfb din dc 0 ac 1
iinj vss din dc 0 ac 0

* post-amplifier stand-in, reference side
xpan pa_n vref vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ 0.3 of the TIA NMOS
xrln vdda pa_n vss sky130_fd_pr__res_high_po w=5.73 l=8.3 $ 530 ohm

.control
set num_threads=1
op
let dummy_ma = (@m.xcore.xmp.msky130_fd_pr__pfet_01v8_lvt[id]+@m.xcore.xlp.msky130_fd_pr__pfet_01v8_lvt[id])*1e3
echo "dummy_ma = $&dummy_ma"
echo "vref_v = $&v(vref)"

* voltage injection
ac dec 50 100k 20g
set vplot = $curplot
let tv = -v(dfb)/v(din)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 100k 20g
let ti = -i(vinj)/(i(vinj)+1)
let t = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac t_10meg find tmag at=10meg
meas ac ugf_hz when tmag=1 fall=1
meas ac ugf_phase_deg find tph when tmag=1 fall=1
let loop_gain_db = db(t_10meg)
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180+ugf_phase_deg
echo "loop_gain_db = $&loop_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

let zt = abs(v(dout))
meas ac zmid_ohm find zt at=10meg
meas ac f3_hz when zt=zmid_ohm/sqrt(2) fall=last
let zt_ohm = zmid_ohm
let bw_mhz = f3_hz/1e6
echo "zt_ohm = $&zt_ohm"
echo "bw_mhz = $&bw_mhz"
.endc
.end
