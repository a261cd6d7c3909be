* DFE tap step settling
.include ../../circuits/postamp.sp
.include ../../circuits/summer.sp
.include ../../circuits/tap_dac.sp

vdda vdda 0 {vdd}
vbias vbias 0 {vdd}
vddd vddd 0 {vdd}

* TIA trip point stand-in
* Both post-amplifier gates sit at the trip point of a diode-connected copy of the TIA NMOS
* at its 1 mA PTAT current, so the summer sees the balanced operating point.
btia vbias trip i = 1m*(temper+273.15)/300.15
rtia vbias trip 1meg
xmtia trip trip 0 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
rinp trip vtia 150
rinn trip vref 150

xpa vtia vref pa_p pa_n vdda 0 postamp
xsum pa_p pa_n q qb tail_tap isum outp outn vdda 0 summer
xdac tail_tap tap4 tap3 tap2 tap1 tap0 idac vddd 0 tap_dac

* bias references
bsum vbias isum i = 20u*(temper+273.15)/300.15
rsum vbias isum 1meg
bdac vbias idac i = 10u*(temper+273.15)/300.15
rdac vbias idac 1meg

* tap code 31
vt4 tap4 0 {vdd}
vt3 tap3 0 {vdd}
vt2 tap2 0 {vdd}
vt1 tap1 0 {vdd}
vt0 tap0 0 {vdd}

* decision edges
* q rises at 1 ns and falls at 3 ns (inverted by the bench inverters).
vq dqs 0 pulse({vdd} 0 0.985n 30p 30p 1.97n 4n)
vqb dqbs 0 pulse(0 {vdd} 0.985n 30p 30p 1.97n 4n)
rq dqs dq 50
rqb dqbs dqb 50
xiq q dq vddd vddd 0 0 inverter_bench
xiqb qb dqb vddd vddd 0 0 inverter_bench
cwq q 0 10f
cwqb qb 0 10f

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
save v(q) v(qb) v(outp) v(outn) v(tail_tap) v(vddd)
op
let op_diff_mv = (v(outp) - v(outn))*1e3
echo "op_diff_mv = $&op_diff_mv"
tran 1p 5n

* step and crossings
* Settling is timed from q 50% and from the moment q and qb are both within 50 mV of
* their rails, where the latch budget ends.
let diff = v(outp) - v(outn)
let vhigh = v(vddd)[0]
let vhalf = vhigh/2
let vtop = vhigh - 0.05
meas tran before find diff at=0.95n
meas tran after find diff at=2.95n
meas tran tq_rise when v(q)=vhalf rise=1
meas tran tq_top when v(q)=vtop rise=1
meas tran tqb_bottom when v(qb)=0.05 fall=1
let step = after - before
let lvl10 = before + 0.1*step
let lvl90 = before + 0.9*step
meas tran t10 when diff=lvl10 fall=1 from=1n
meas tran t90 when diff=lvl90 fall=1 from=1n
meas tran last90 when diff=lvl90 cross=last from=1n to=2.9n
meas tran peak max diff from=1n to=1.3n
let tap_step_mv = -1
let tap_kick_mv = -1
let tap_tau_ps = -1
let tap_settle_ps = -1
let tap_settle_rail_ps = -1
if t10 > 1n
  if last90 > t10
    let tap_step_mv = step*1e3
    let tap_kick_mv = (peak - before)*1e3
    let tap_tau_ps = (t90 - t10)/ln(9)*1e12
    let tap_settle_ps = (last90 - tq_rise)*1e12
    let rail = tq_top
    if tqb_bottom > tq_top
      let rail = tqb_bottom
    end
    let tap_settle_rail_ps = (last90 - rail)*1e12
  end
end
echo "tap_step_mv = $&tap_step_mv"
echo "tap_kick_mv = $&tap_kick_mv"
echo "tap_tau_ps = $&tap_tau_ps"
echo "tap_settle_ps = $&tap_settle_ps"
echo "tap_settle_rail_ps = $&tap_settle_rail_ps"
.endc
.end
