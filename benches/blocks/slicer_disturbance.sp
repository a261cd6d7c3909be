* Slicer and latch disturbance at the summer output, clocked against unclocked
.include ../../circuits/summer.sp
.include ../../circuits/tap_dac.sp
.include ../../circuits/slicer.sp
.include ../../circuits/sr_latch.sp
.include ../../circuits/clock_buffer.sp
.include ../../circuits/dfe_loop.sp

.param vcm = {vdd - 0.18}
.param vin = 0
.param ckamp = 0
.param qinit = 0

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* bias currents, PTAT as the bias block gives them
bsum vdda isum i = 20u*(temper+273.15)/300.15
rsum vdda isum 1meg
bdac vdda idac i = 10u*(temper+273.15)/300.15
rdac vdda idac 1meg

* summer input through the post-amplifier's load resistors
vinp srcp 0 dc {vcm + vin/2}
vinn srcn 0 dc {vcm - vin/2}
xrp srcp inp vss sky130_fd_pr__res_high_po w=2.85 l=4.1
xrn srcn inn vss sky130_fd_pr__res_high_po w=2.85 l=4.1

* clock train at 1.25 GHz behind 50 ohm, clk edges at 1.0 ns + k 0.8 ns
vclk clksrc 0 pulse(0 {ckamp} 975p 50p 50p 350p 800p)
rclk clksrc clk 50

* tap code 16
vt4 tap4 0 {vdd}
vt3 tap3 0 0
vt2 tap2 0 0
vt1 tap1 0 0
vt0 tap0 0 0

xdfe inp inn clk tap4 tap3 tap2 tap1 tap0 isum idac dout vdda vddd vss dfe_loop
cdout dout vss 20f

.ic v(xdfe.q)={qinit} v(xdfe.qb)={vdd - qinit}

.control
set num_threads=1
save vddd clk xdfe.q xdfe.qb xdfe.outp xdfe.outn vdda#branch vddd#branch
op
let vh = v(vddd)
set vhi = "$&vh"
let summer_cm_v = (v(xdfe.outp) + v(xdfe.outn))/2
echo "summer_cm_v = $&summer_cm_v"

* summer gain, clock stopped, decision 1 held
* Every tran starts a new plot, so results are carried in shell variables.
alterparam ckamp = 0
alterparam qinit = $vhi
alterparam vin = 0
reset
tran 2p 1n
let diff = v(xdfe.outp) - v(xdfe.outn)
let zero = diff[length(time) - 1]
set zero = "$&zero"
alterparam vin = 10m
reset
tran 2p 1n
let diff = v(xdfe.outp) - v(xdfe.outn)
let gain = (diff[length(time) - 1] - $zero) / 10m
let drive = (10m - $zero) / gain
set drive = "$&drive"
let drive_mv = drive / 1m
echo "summer_gain = $&gain"
echo "steady_drive_mv = $&drive_mv"

* steady decisions, 10 mV at the slicer, both signs
* The samples are read 800 ps after the clk edges at 4.2, 5.0 and 5.8 ns.
set worst = 0
set worst_q = 0
foreach side 1 0
  if $side = 1
    alterparam vin = $drive
    alterparam qinit = $vhi
  else
    let neg = -$drive
    alterparam vin = $&neg
    alterparam qinit = 0
  end

  alterparam ckamp = 0
  reset
  tran 2p 7.45n
  let diff = v(xdfe.outp) - v(xdfe.outn)
  let r1 = -999
  let r2 = -999
  let r3 = -999
  meas tran r1 find diff at=5.0n
  meas tran r2 find diff at=5.8n
  meas tran r3 find diff at=6.6n
  if (r1 = -999) or (r2 = -999) or (r3 = -999)
    echo "the unclocked reference failed"
    quit 1
  end
  set refs = ( "$&r1" "$&r2" "$&r3" )

  alterparam ckamp = $vhi
  reset
  tran 2p 7.45n
  let qend = v(xdfe.q)[length(time) - 1]
  if ($side = 1 and qend < 0.9*$vhi) or ($side = 0 and qend > 0.1*$vhi)
    echo "the decision was lost on side $side"
    quit 1
  end
  let diff = v(xdfe.outp) - v(xdfe.outn)
  let c1 = -999
  let c2 = -999
  let c3 = -999
  meas tran c1 find diff at=5.0n
  meas tran c2 find diff at=5.8n
  meas tran c3 find diff at=6.6n
  if (c1 = -999) or (c2 = -999) or (c3 = -999)
    echo "the clocked run failed"
    quit 1
  end
  let dist = max(max(abs(c1 - $refs[1]), abs(c2 - $refs[2])), abs(c3 - $refs[3]))/1m
  echo "disturb_side{$side}_mv = $&dist"
  if dist > $worst
    set worst = "$&dist"
  end

* q and qb beyond the rails over the last four cycles
  let qwin = v(xdfe.q)
  let qbwin = v(xdfe.qb)
  meas tran qmax max qwin from=4.2n to=7.4n
  meas tran qmin min qwin from=4.2n to=7.4n
  meas tran qbmax max qbwin from=4.2n to=7.4n
  meas tran qbmin min qbwin from=4.2n to=7.4n
  let beyond = max(max(qmax, qbmax) - $vhi, -min(qmin, qbmin))/1m
  if beyond > $worst_q
    set worst_q = "$&beyond"
  end
end
echo "disturb_mv = $worst"
echo "q_beyond_rail_mv = $worst_q"

* toggling decisions, no input
* The tap alone flips every decision, so each sample should sit at half the tap step.
alterparam vin = 0
alterparam ckamp = 0
alterparam qinit = $vhi
reset
tran 2p 1n
let diff = v(xdfe.outp) - v(xdfe.outn)
let half1 = diff[length(time) - 1]
set half1 = "$&half1"
alterparam qinit = 0
reset
tran 2p 1n
let diff = v(xdfe.outp) - v(xdfe.outn)
let half0 = diff[length(time) - 1]
set half0 = "$&half0"

alterparam ckamp = $vhi
reset
tran 2p 7.45n
let diff = v(xdfe.outp) - v(xdfe.outn)
set worst_t = 0
set levels = ( 0 0 )
foreach ts 5.0n 5.8n 6.6n
  let dtog = -999
  let qnow = -999
  meas tran dtog find diff at=$ts
  meas tran qnow find v(xdfe.q) at=$ts
  if (dtog = -999) or (qnow = -999)
    echo "the toggling run failed"
    quit 1
  end
  if qnow > 0.5*$vhi
    let err = abs(dtog - $half1)/1m
  else
    let err = abs(dtog - $half0)/1m
  end
  if err > $worst_t
    set worst_t = "$&err"
  end
end
let qlast = -999
let qprev = -999
meas tran qlast find v(xdfe.q) at=6.6n
meas tran qprev find v(xdfe.q) at=5.8n
if abs(qlast - qprev) < 0.5*$vhi
  echo "the decisions did not toggle"
  quit 1
end

* supply current of the five blocks with the clock running
* The bench's bias sources draw their 30 uA from vdda too.
meas tran ida avg vdda#branch from=4.2n to=7.4n
meas tran idd avg vddd#branch from=4.2n to=7.4n
let supply_ma = -(ida + idd)/1m
let vdda_ma = -ida/1m
let vddd_ma = -idd/1m
let half_step_mv = ($half0 - $half1)/2/1m
echo "half_step_mv = $&half_step_mv"
echo "toggle_error_mv = $worst_t"
echo "supply_ma = $&supply_ma"
echo "vdda_ma = $&vdda_ma"
echo "vddd_ma = $&vddd_ma"
.endc
.end
