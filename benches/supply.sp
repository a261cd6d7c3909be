Supply rejection, vdda to slicer input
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
alter vdda ac = 1
op
let tia_v = v(xrx.vtia)
let ref_v = v(xrx.vref)
echo "tia_out_v = $&tia_v"
echo "ref_v = $&ref_v"

ac dec 40 1meg 1g
let gain = abs(v(xrx.xdfe.outp) - v(xrx.xdfe.outn))
let tia_gain = abs(v(xrx.vtia))
let ref_gain = abs(v(xrx.vref))
meas ac gain_peak max gain from=1meg to=300meg
meas ac supply_gain_1meg find gain at=1meg
meas ac supply_gain_100meg find gain at=100meg
meas ac supply_gain_300meg find gain at=300meg
meas ac tia_supply_1meg find tia_gain at=1meg
meas ac ref_supply_1meg find ref_gain at=1meg
meas ac tia_supply_100meg find tia_gain at=100meg
meas ac ref_supply_100meg find ref_gain at=100meg
meas ac tia_supply_300meg find tia_gain at=300meg

* the sweep has no point at exactly 300 MHz
let supply_gain_max = gain_peak
if supply_gain_300meg > gain_peak
  let supply_gain_max = supply_gain_300meg
end
echo "supply_gain_max = $&supply_gain_max"
.endc
.end
