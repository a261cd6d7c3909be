* TIA loop gain, transimpedance, noise and operating point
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
xtia iin vtia fb vdda vss tia
xdummy vref dummy_in dummy_in vdda vss tia_dummy
xloop pa_p pa_n iin iloop vdda vss offset_loop
xbias ibias isum idac iloop vdda vss bias

* loop break at the feedback point
vinj fb iin dc 0 ac 1
iinj vss iin dc 0 ac 0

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

* currents and levels
let tia_ma = (@m.xtia.xmp.msky130_fd_pr__pfet_01v8_lvt[id]+@m.xtia.xlp.msky130_fd_pr__pfet_01v8_lvt[id])*1e3
let dummy_ma = (@m.xdummy.xcore.xmp.msky130_fd_pr__pfet_01v8_lvt[id]+@m.xdummy.xcore.xlp.msky130_fd_pr__pfet_01v8_lvt[id])*1e3
let pa_ma = @m.xpap.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
let isum_ua = @m.xnsum.msky130_fd_pr__nfet_01v8[id]*1e6
let idac_ua = @m.xndac.msky130_fd_pr__nfet_01v8[id]*1e6
let vtia_v = v(vtia)
let vref_v = v(vref)
let isum_v = v(isum)
let idac_v = v(idac)
let offset_mv = (v(pa_p)-v(pa_n))*1e3
echo "tia_ma = $&tia_ma"
echo "dummy_ma = $&dummy_ma"
echo "pa_ma = $&pa_ma"
echo "vtia_v = $&vtia_v"
echo "vref_v = $&vref_v"
echo "isum_ua = $&isum_ua"
echo "isum_v = $&isum_v"
echo "idac_ua = $&idac_ua"
echo "idac_v = $&idac_v"
echo "offset_mv = $&offset_mv"

* saturation margins, vds - vdsat
let sat_mn_v = @m.xtia.xmn.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xtia.xmn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_mp_v = @m.xtia.xmp.msky130_fd_pr__pfet_01v8_lvt[vds]-@m.xtia.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat_ln_v = @m.xtia.xln.msky130_fd_pr__nfet_01v8_lvt[vds]-@m.xtia.xln.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_lp_v = @m.xtia.xlp.msky130_fd_pr__pfet_01v8_lvt[vds]-@m.xtia.xlp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "sat_mn_v = $&sat_mn_v"
echo "sat_mp_v = $&sat_mp_v"
echo "sat_ln_v = $&sat_ln_v"
echo "sat_lp_v = $&sat_lp_v"

* voltage injection
ac dec 50 100k 20g
set vplot = $curplot
let tv = -v(fb)/v(iin)

* current injection, which is also the closed-loop response
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 100k 20g
let ti = -i(vinj)/(i(vinj)+1)
let t = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac ugf_hz when tmag=1 fall=1
meas ac ugf_phase_deg find tph when tmag=1 fall=1
let pm_deg = 180+ugf_phase_deg
let ugf_mhz = ugf_hz/1e6
meas ac t_10meg find tmag at=10meg
let loop_gain_db = db(t_10meg)
echo "loop_gain_db = $&loop_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

let zt = abs(v(vtia))
meas ac zmid_ohm find zt at=10meg
meas ac f3_hz when zt=zmid_ohm/sqrt(2) fall=last
let zt_ohm = zmid_ohm
set ztval = "$&zt_ohm"
let zt_dbohm = db(zmid_ohm)
let bw_mhz = f3_hz/1e6
meas ac zmax_ohm max zt from=10meg to=20g
let peak_db = db(zmax_ohm/zmid_ohm)
echo "zt_ohm = $&zt_ohm"
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "peak_db = $&peak_db"

let zpa = abs(v(pa_p)-v(pa_n))
meas ac zpamid_ohm find zpa at=10meg
meas ac fpa_hz when zpa=zpamid_ohm/sqrt(2) fall=last
let pa_zt_dbohm = db(zpamid_ohm)
set zpaval = "$&zpamid_ohm"
let pa_bw_mhz = fpa_hz/1e6
echo "pa_zt_dbohm = $&pa_zt_dbohm"
echo "pa_bw_mhz = $&pa_bw_mhz"

* output noise
alter iinj acmag=0
alter ipd acmag=1
noise v(vtia) ipd dec 50 100k 1.25g
setplot previous
let vn = sqrt(integ(onoise_spectrum^2))
let vn_uv = vn[length(vn)-1]*1e6
let in_rms_na = vn[length(vn)-1]/$ztval*1e9
echo "noise_out_uv = $&vn_uv"
echo "in_rms_na = $&in_rms_na"

* noise at the post-amplifier stand-in, with the dummy and the loop
noise v(pa_p,pa_n) ipd dec 50 100k 1.25g
setplot previous
let vnpa = sqrt(integ(onoise_spectrum^2))
let pa_in_rms_na = vnpa[length(vnpa)-1]/$zpaval*1e9
echo "pa_in_rms_na = $&pa_in_rms_na"
.endc
.end
