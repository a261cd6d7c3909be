Input-referred noise, slicer-input noise over the midband transimpedance (estimate from .noise)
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
ac lin 1 10meg 10meg
let zt_mid = abs(v(xrx.xdfe.outp) - v(xrx.xdfe.outn))
set zt_mid = $&zt_mid
set filetype=ascii
write midband.raw v(xrx.xdfe.outp) v(xrx.xdfe.outn)
noise v(xrx.xdfe.outp,xrx.xdfe.outn) ipd dec 40 10k 1.25g 1
setplot noise2
let in_rms = onoise_total / $zt_mid / 1n
echo "in_rms_na = $&in_rms"
write noise_totals.raw all
.endc
.end
