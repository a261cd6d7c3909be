Transimpedance and bandwidth, photodiode current to slicer input
.include ../circuits/bias.sp
.include ../circuits/tia.sp
.include ../circuits/tia_dummy.sp
.include ../circuits/postamp.sp
.include ../circuits/offset_loop.sp
.include ../circuits/summer.sp
.include ../circuits/tap_dac.sp
.include ../circuits/preamp.sp
.include ../circuits/slicer.sp
.include ../circuits/sr_latch.sp
.include ../circuits/clock_buffer.sp
.include ../circuits/dfe_loop.sp
.include ../circuits/rx_frontend.sp

.include quiet_inputs.sp

xrx iin clk ibias tap4 tap3 tap2 tap1 tap0 dout vdda vddd vss rx_frontend

.control
set num_threads=1
alter ipd ac = 1
op
let tia_v = v(xrx.vtia)
let residual = (v(xrx.xdfe.outp) - v(xrx.xdfe.outn)) / 1m
let pa_common = (v(xrx.pa_p) + v(xrx.pa_n)) / 2
let slicer_common = (v(xrx.xdfe.outp) + v(xrx.xdfe.outn)) / 2
echo "tia_out_v = $&tia_v"
echo "pa_common_v = $&pa_common"
echo "slicer_common_v = $&slicer_common"
echo "residual_mv = $&residual"

* saturation margin of the TIA and post-amplifier devices, vds - vdsat
let margin_tia_n = @m.xrx.xtia.xmn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrx.xtia.xmn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_tia_p = abs(@m.xrx.xtia.xmp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrx.xtia.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_load_n = @m.xrx.xtia.xln.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrx.xtia.xln.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_load_p = abs(@m.xrx.xtia.xlp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrx.xtia.xlp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_post_p = @m.xrx.xpost.xmp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrx.xpost.xmp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_post_n = @m.xrx.xpost.xmn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrx.xpost.xmn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margins = vector(6)
let margins[0] = margin_tia_n
let margins[1] = margin_tia_p
let margins[2] = margin_load_n
let margins[3] = margin_load_p
let margins[4] = margin_post_p
let margins[5] = margin_post_n
let margin = vecmin(margins) / 1m
echo "sat_margin_mv = $&margin"

* the offset-loop OTA's tail, which is lowest where the post-amplifier outputs are
let margin_ota_tail = @m.xrx.xoffset.xntail.msky130_fd_pr__nfet_01v8[vds] - @m.xrx.xoffset.xntail.msky130_fd_pr__nfet_01v8[vdsat]
let ota_margin = margin_ota_tail / 1m
echo "ota_tail_margin_mv = $&ota_margin"

ac dec 40 10k 100g
let zt = vdb(xrx.xdfe.outp, xrx.xdfe.outn)
let ztia = vdb(xrx.vtia)
let zpa = vdb(xrx.pa_p, xrx.pa_n)
meas ac zt_mid find zt at=10meg
meas ac ztia_mid find ztia at=10meg
meas ac zpa_mid find zpa at=10meg
let zt_edge = zt_mid - 3
let ztia_edge = ztia_mid - 3
meas ac bw when zt=$&zt_edge fall=last
meas ac bw_tia when ztia=$&ztia_edge fall=last
let pa_stage = zpa - ztia
let sum_stage = zt - zpa
meas ac pa_stage_mid find pa_stage at=10meg
meas ac sum_stage_mid find sum_stage at=10meg
let pa_edge = pa_stage_mid - 3
let sum_edge = sum_stage_mid - 3
meas ac pole_pa when pa_stage=$&pa_edge fall=1
meas ac pole_sum when sum_stage=$&sum_edge fall=1
meas ac peak max zt from=10meg to=5g
let peaking = peak - zt_mid
let bw_mhz = bw / 1meg
let tia_bw_mhz = bw_tia / 1meg
let tia_kohm = 10^(ztia_mid / 20) / 1k
let postamp_gain = 10^((zpa_mid - ztia_mid) / 20)
let summer_gain = 10^((zt_mid - zpa_mid) / 20)
echo "zt_dbohm = $&zt_mid"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking"
echo "tia_bw_mhz = $&tia_bw_mhz"
echo "tia_kohm = $&tia_kohm"
echo "postamp_gain = $&postamp_gain"
echo "summer_gain = $&summer_gain"
let pa_pole_ghz = pole_pa / 1g
let sum_pole_ghz = pole_sum / 1g
echo "postamp_pole_ghz = $&pa_pole_ghz"
echo "summer_pole_ghz = $&sum_pole_ghz"
.endc
.end
