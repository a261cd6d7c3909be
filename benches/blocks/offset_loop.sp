* Offset-cancellation loop gain, low-pass corner and residual offset
.include ../../circuits/tia.sp
.include ../../circuits/tia_dummy.sp
.include ../../circuits/offset_loop.sp
.include ../../circuits/bias.sp

* supplies and bias reference
vdda vdda 0 {vdd}
vss vss 0 0
bref vdda ibias i = 20u*(temper+273.15)/300.15
rref vdda ibias 1meg

* photodiode
ipd vss iin dc 10u ac 0
cpd iin vss 200f

* front end
xtia iin vtia iin vdda vss tia
xdummy vref dummy_in dummy_in vdda vss tia_dummy
xloop pa_px pa_n iin iloop vdda vss offset_loop
xbias ibias isum idac iloop vdda vss bias

* loop break at pa_p
vinj pa_p pa_px dc 0 ac 1
iinj vss pa_px dc 0 ac 0

* post-amplifier stand-in
xpap pa_p vtia vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ 0.3 of the TIA NMOS
xpan pa_n vref vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98
xrlp vdda pa_p vss sky130_fd_pr__res_high_po w=5.73 l=8.3 $ 530 ohm
xrln vdda pa_n vss sky130_fd_pr__res_high_po w=5.73 l=8.3

* summer and DAC bias loads
xnsum isum isum vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndac idac idac vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
let offset = (v(pa_p)-v(pa_n))*1000
let sink_ua = @m.xloop.xnsink.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let rsink = v(xloop.snk)/@m.xloop.xnsink.msky130_fd_pr__nfet_01v8_lvt[id]
let gmsink = @m.xloop.xnsink.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmbsink = @m.xloop.xnsink.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let sink_gm_us = gmsink/(1+(gmsink+gmbsink)*rsink)*1e6
echo "sink_gate_v = $&v(xloop.sg)"
echo "sink_ua = $&sink_ua"
echo "sink_gm_us = $&sink_gm_us"
echo "residual_offset_mv = $&offset"

* voltage injection
ac dec 50 1 1g
set vplot = $curplot
let tv = -v(pa_p)/v(pa_px)
let hlp = abs(v(xloop.sg)/v(pa_px))
let hrc = abs(v(xloop.inp)/v(pa_px))
let hdom = abs(v(xloop.sg)/v(xloop.ota))

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 1 1g
let ti = -i(vinj)/(i(vinj)+1)
let t = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac ugf_hz when tmag=1 fall=1
meas ac ugf_phase_deg find tph when tmag=1 fall=1
let lg_db = db(tmag[0])
let pm = 180+ugf_phase_deg
let ugf_khz = ugf_hz/1e3
echo "lg_db = $&lg_db"
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm"

* low-pass from the post-amplifier to the sink gate
setplot $vplot
let hlp0 = hlp[0]
let hrc0 = hrc[0]
meas ac flp_hz when hlp=hlp0/sqrt(2) fall=1
meas ac frc_hz when hrc=hrc0/sqrt(2) fall=1
let corner_mhz = flp_hz/1e6
let rc_mhz = frc_hz/1e6
meas ac fdom_hz when hdom=0.7071 fall=1
let dom_khz = fdom_hz/1e3
echo "corner_mhz = $&corner_mhz"
echo "rc_mhz = $&rc_mhz"
echo "dom_khz = $&dom_khz"

* closed-loop high-pass corner, photocurrent to pa_p - pa_n
alter iinj acmag=0
alter ipd acmag=1
ac dec 50 1 100meg
let zpa = abs(v(pa_p)-v(pa_n))
meas ac zmid_ohm find zpa at=10meg
meas ac fhp_hz when zpa=zmid_ohm/sqrt(2) rise=1
let hp_khz = fhp_hz/1e3
echo "hp_khz = $&hp_khz"
.endc
.end
