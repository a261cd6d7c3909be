* Post-amplifier and summer, small signal and operating point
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
vinp inp_src trip dc 0 ac 0.5
einn inn_src trip inp_src trip -1
rinp inp_src vtia 150
rinn inn_src vref 150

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
save all @m.xpa.xmp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsum.xmp.msky130_fd_pr__nfet_01v8[id] @m.xsum.xmp.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xmp.msky130_fd_pr__nfet_01v8[vdsat] @m.xsum.xmtp.msky130_fd_pr__nfet_01v8[vds] @m.xsum.xmtp.msky130_fd_pr__nfet_01v8[vdsat]

* operating point
op
let trip_v = v(trip)
let pa_cm_v = (v(pa_p) + v(pa_n))/2
let pa_side_ma = @m.xpa.xmp.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
let sum_cm_v = (v(outp) + v(outn))/2
let sum_side_ma = @m.xsum.xmp.msky130_fd_pr__nfet_01v8[id]*1e3
let pa_supply_ma = -i(vdpa)*1e3
let sum_supply_ma = -i(vdda)*1e3
let main_sat_mv = (@m.xsum.xmp.msky130_fd_pr__nfet_01v8[vds] - @m.xsum.xmp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let tail_sat_mv = (@m.xsum.xmtp.msky130_fd_pr__nfet_01v8[vds] - @m.xsum.xmtp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let isum_v = v(isum)
let idac_v = v(idac)
echo "trip_v = $&trip_v"
echo "isum_v = $&isum_v"
echo "idac_v = $&idac_v"
echo "pa_cm_v = $&pa_cm_v"
echo "pa_side_ma = $&pa_side_ma"
echo "sum_cm_v = $&sum_cm_v"
echo "sum_side_ma = $&sum_side_ma"
echo "pa_supply_ma = $&pa_supply_ma"
echo "sum_supply_ma = $&sum_supply_ma"
echo "main_sat_mv = $&main_sat_mv"
echo "tail_sat_mv = $&tail_sat_mv"

* gain and pole of each stage
ac dec 40 1meg 20g
let hpa = (v(pa_p) - v(pa_n))/(v(vtia) - v(vref))
let hsum = (v(outp) - v(outn))/(v(pa_p) - v(pa_n))
let mpa = abs(hpa)
let msum = abs(hsum)
meas ac pa_gain find mpa at=10meg
meas ac sum_gain find msum at=10meg
let pa_3db = pa_gain/sqrt(2)
let sum_3db = sum_gain/sqrt(2)
let pa_bw_mhz = -1
let sum_bw_mhz = -1
meas ac pa_f3 when mpa=pa_3db fall=1
if pa_f3 > 0
  let pa_bw_mhz = pa_f3/1e6
end
meas ac sum_f3 when msum=sum_3db fall=1
if sum_f3 > 0
  let sum_bw_mhz = sum_f3/1e6
end
echo "pa_gain = $&pa_gain"
echo "pa_bw_mhz = $&pa_bw_mhz"
echo "sum_gain = $&sum_gain"
echo "sum_bw_mhz = $&sum_bw_mhz"

* signs and large-signal gain
* The summer gain at 100 mV between pa_p and pa_n is compared with its gain near zero,
* both taken from the output with the tap's own offset removed.
dc vinp -0.1 0.1 0.001
let vin = v(vtia) - v(vref)
let pad = v(pa_p) - v(pa_n)
let outd = v(outp) - v(outn)
meas dc pa_lo find pad at=-0.002
meas dc pa_hi find pad at=0.002
meas dc out_lo find outd at=-0.002
meas dc out_hi find outd at=0.002
let pa_dc_gain = (pa_hi - pa_lo)/0.008
let sum_dc_gain = (out_hi - out_lo)/(pa_hi - pa_lo)
let sum_lin_pos_pct = -1
let sum_lin_neg_pct = -1
meas dc out_p100 find outd when pad=0.1
meas dc out_n100 find outd when pad=-0.1
meas dc out_zero find outd when pad=0
if out_p100 > out_zero
  let sum_lin_pos_pct = (out_p100 - out_zero)/0.1/sum_dc_gain*100
end
if out_n100 < out_zero
  let sum_lin_neg_pct = (out_zero - out_n100)/0.1/sum_dc_gain*100
end
echo "pa_dc_gain = $&pa_dc_gain"
echo "sum_dc_gain = $&sum_dc_gain"
echo "sum_lin_pos_pct = $&sum_lin_pos_pct"
echo "sum_lin_neg_pct = $&sum_lin_neg_pct"
.endc
.end
