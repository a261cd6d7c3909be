* Post-amplifier and summer noise
.include ../../circuits/postamp.sp
.include ../../circuits/summer.sp
.include ../../circuits/tap_dac.sp

vdda vdda 0 {vdd}
vdpa vdpa 0 {vdd}
vbias vbias 0 {vdd}
vddd vddd 0 {vdd}

* TIA trip point stand-in
* A diode-connected copy of the TIA NMOS at its 1 mA PTAT current gives the trip point the
* post-amplifier gates sit at in the receiver (no DC flows in the TIA feedback resistor).
btia vbias trip i = 1m*(temper+273.15)/300.15
rtia vbias trip 1meg
xmtia trip trip 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58

* inputs behind the TIA output impedance
* The source resistors are noiseless: the TIA's own noise is counted with the TIA.
vinp inp_src trip dc 0 ac 0.5
einn inn_src trip inp_src trip -1
rinp inp_src vtia 150 noisy=0
rinn inn_src vref 150 noisy=0

xpa vtia vref pa_p pa_n vdpa 0 postamp
xsum pa_p pa_n q qb tail_tap isum outp outn vdda 0 summer
xdac tail_tap tap4 tap3 tap2 tap1 tap0 idac vddd 0 tap_dac

* bias references
bsum vbias isum i = 20u*(temper+273.15)/300.15
rsum vbias isum 1meg
bdac vbias idac i = 10u*(temper+273.15)/300.15
rdac vbias idac 1meg

* tap code 16, q low
vt4 tap4 0 {vdd}
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0
vq dq 0 {vdd}
vqb dqb 0 0
xiq q dq vddd vddd 0 0 inverter_bench
xiqb qb dqb vddd vddd 0 0 inverter_bench

* slicer input stand-in
vsl slc 0 0.5
xslp slc outp slc 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsln slc outn slc 0 sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwp outp 0 10f
cwn outn 0 10f

.subckt inverter_bench out in vdd vpb vss vnb
xp out in vdd vpb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vnb sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inverter_bench

.control
set num_threads=1
op

* midband gain
ac lin 1 10meg 10meg
let chain_gain = abs(v(outp) - v(outn))
echo "chain_gain = $&chain_gain"
set gain = "$&chain_gain"

* slicer-input noise over the front-end gain
* Referred to photocurrent with the planned 6 kohm TIA transimpedance, integrated to 1.25 GHz.
noise v(outp,outn) vinp dec 40 1meg 1.25g
setplot noise2
let noise_out_rms_uv = onoise_total*1e6
let noise_in_rms_na = onoise_total/($gain*6e3)*1e9
echo "noise_out_rms_uv = $&noise_out_rms_uv"
echo "noise_in_rms_na = $&noise_in_rms_na"
.endc
.end
