* Clock buffer, slicer and SR latch in a chain, 10 mV input
.include ../../circuits/clock_buffer.sp
.include ../../circuits/slicer.sp
.include ../../circuits/sr_latch.sp

.param cmtag=160
.param cm={cmtag/100}
.param vin=0.01

* supplies, one per block for its current
vbuf vddbuf 0 {vdd}
vslc vddslc 0 {vdd}
vlat vddlat 0 {vdd}

* clock pin
vclk clksrc 0 pulse(0 {vdd} 0.4n 50p 50p 350p 800p)
rclk clksrc clk 50

* summer stand-in, pattern ++-- for a toggle rate of one half
vinp pinp 0 pulse({cm+vin/2} {cm-vin/2} 1.6n 50p 50p 1.55n 3.2n)
vinn pinn 0 pulse({cm-vin/2} {cm+vin/2} 1.6n 50p 50p 1.55n 3.2n)
rinp pinp inp 800
rinn pinn inn 800

xbuf clk ck vddbuf 0 clock_buffer
xslc inp inn ck sb rb vddslc 0 slicer
xlat sb rb q qb tq tqb dout vddlat 0 sr_latch

* tap pair and wire
vtapd tapd 0 1.2
vtaps taps 0 0.5
xtapq tapd q taps 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtapqb tapd qb taps 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwq q 0 10f
cwqb qb 0 10f
cdout dout 0 20f

.control
set num_threads=1
save vddslc clk ck inp inn pinp pinn sb rb q qb dout xslc.dp xslc.dn xslc.outs xslc.outr vbuf#branch vslc#branch vlat#branch

op
let op_ck_v = v(ck)
let op_sb_v = v(sb)
let op_rb_v = v(rb)
echo "op_ck_v = $&op_ck_v"
echo "op_sb_v = $&op_sb_v"
echo "op_rb_v = $&op_rb_v"

foreach tag 160 145 175
  alterparam cmtag = $tag
  reset
  tran 1p 4.9n
  meas tran rail avg v(vddslc) from=1n to=4.8n
  let half = rail/2
  let top = rail - 0.05
  let bottom = 0.05

* reset decision at the 2.0 ns clk edge, set decision at 3.6 ns
  let tclk1 = -1
  let tck1 = -1
  let tsb1 = -1
  let tq1 = -1
  let tqb1 = -1
  meas tran tclk1 when v(clk)=$&half rise=1 td=3.5n
  meas tran tck1 when v(ck)=$&half rise=1 td=3.5n
  meas tran tsb1 when v(sb)=$&half fall=1 td=3.5n
  meas tran tq1 when v(q)=$&top rise=1 td=3.5n
  meas tran tqb1 when v(qb)=$&bottom fall=1 td=3.5n
  let tclk2 = -1
  let tck2 = -1
  let trb2 = -1
  let tq2 = -1
  let tqb2 = -1
  meas tran tclk2 when v(clk)=$&half rise=1 td=1.9n
  meas tran tck2 when v(ck)=$&half rise=1 td=1.9n
  meas tran trb2 when v(rb)=$&half fall=1 td=1.9n
  meas tran tqb2 when v(qb)=$&top rise=1 td=1.9n
  meas tran tq2 when v(q)=$&bottom fall=1 td=1.9n

* losing output dip and kickback
  meas tran rbmin min v(rb) from=3.6n to=4.4n
  meas tran sbmin min v(sb) from=2.0n to=2.8n
  let kick = v(inp) - v(pinp) - v(inn) + v(pinn)
  meas tran kickmax max kick from=2n to=3.6n
  meas tran kickmin min kick from=2n to=3.6n

* precharge left at the 4.4 ns edge, after the set decision
  let tstart = -1
  meas tran tstart when v(ck)=0.2 rise=1 td=4.3n
  meas tran dpstart find v(xslc.dp) at=$&tstart
  meas tran dnstart find v(xslc.dn) at=$&tstart
  meas tran outsstart find v(xslc.outs) at=$&tstart
  meas tran outrstart find v(xslc.outr) at=$&tstart
  meas tran sbstart find v(sb) at=$&tstart

* average currents over four unit intervals
  meas tran ibuf avg vbuf#branch from=1.6n to=4.8n
  meas tran islc avg vslc#branch from=1.6n to=4.8n
  meas tran ilat avg vlat#branch from=1.6n to=4.8n

  let ok1 = (tstart gt 0) and (tclk1 gt 0) and (tck1 gt 0) and (tsb1 gt 0) and (tq1 gt 0) and (tqb1 gt 0) and (tq1 lt 4.4e-9) and (tqb1 lt 4.4e-9)
  let ok2 = (tclk2 gt 0) and (tck2 gt 0) and (trb2 gt 0) and (tq2 gt 0) and (tqb2 gt 0) and (tq2 lt 2.8e-9) and (tqb2 lt 2.8e-9)
  if ok1 and ok2
    let buf_ps = 1e12*max(tck1 - tclk1, tck2 - tclk2)
    let slicer_ps = 1e12*max(tsb1 - tck1, trb2 - tck2)
    let latch_ps = 1e12*max(max(tq1, tqb1) - tsb1, max(tq2, tqb2) - trb2)
    let total_ps = 1e12*max(max(tq1, tqb1) - tclk1, max(tq2, tqb2) - tclk2)
    let loser_min_v = min(rbmin, sbmin)
    let kick_diff_mv = 1e3*max(kickmax, -kickmin)
    let ibuf_ua = -1e6*ibuf
    let islc_ua = -1e6*islc
    let ilat_ua = -1e6*ilat
    let precharge_split_mv = 1e3*max(abs(dpstart - dnstart), abs(outsstart - outrstart))
    let precharge_sb_mv = 1e3*(rail - sbstart)
    echo "buf_delay_ps_cm$tag = $&buf_ps"
    echo "slicer_delay_ps_cm$tag = $&slicer_ps"
    echo "latch_delay_ps_cm$tag = $&latch_ps"
    echo "chain_delay_ps_cm$tag = $&total_ps"
    echo "loser_min_v_cm$tag = $&loser_min_v"
    echo "kickback_diff_mv_cm$tag = $&kick_diff_mv"
    echo "buf_current_ua_cm$tag = $&ibuf_ua"
    echo "slicer_current_ua_cm$tag = $&islc_ua"
    echo "latch_current_ua_cm$tag = $&ilat_ua"
    echo "precharge_split_mv_cm$tag = $&precharge_split_mv"
    echo "precharge_sb_mv_cm$tag = $&precharge_sb_mv"
  else
    echo "chain_failed_cm$tag: a crossing was not found or came a cycle late"
  end
end
.endc
.end
