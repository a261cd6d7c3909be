Dummy TIA loop gain by double injection at its feedback resistor, its own loads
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
.include open_receiver.sp

.include quiet_inputs.sp

* probe: the loop returns at dummy_fb and continues into dummy_in
vprobe dummy_in dummy_fb dc 0 ac 1
iprobe 0 dummy_fb dc 0 ac 0

xrx iin iin dummy_in dummy_fb iin clk ibias tap4 tap3 tap2 tap1 tap0 dout vdda vddd vss open_receiver

.control
set num_threads=1
ac dec 40 1meg 20g
wrdata run1.txt v(dummy_fb) v(dummy_in)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1meg 20g
wrdata run2.txt i(vprobe)
.endc
.end
