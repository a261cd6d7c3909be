DFE loop delay of the drawn cell alone, tap code @CODE@, decision to @DECISION@
.include @HEADER@
.include @NETLIST@
@SCHEMATICS@

.param vin = 0
.param previous = @PREVIOUS@
.param running = 0
.param tedge = @TEDGE@

vdda vdda 0 @VDDA@
vddd vddd 0 @VDDD@
vss vss 0 0

* bias block from the PTAT reference, as in the receiver
* iloop feeds only the offset loop, which this bench leaves out, so it stays open.
bref vdda ibias i = 20u*(temper+273.15)/300.15
rref vdda ibias 1meg
xbias ibias isum idac iloop vdda vss bias
cwire_isum isum vss 10f
cwire_idac idac vss 10f

* post-amplifier at the TIA's operating level
* Both inputs sit at the dummy's reference, where the offset loop holds the TIA output, so the
* summer inputs get the receiver's common mode at every corner. The drive stands in for the TIA
* output behind its output impedance.
xdummy vref dummy_in dummy_in vdda vss tia_dummy
vdrive drive vref {vin}
rtia drive vtia 150
xpost vtia vref pa_p pa_n vdda vss postamp
cwire_vtia vtia vss 8f
cwire_vref vref vss 8f
cwire_pa_p pa_p vss 15f
cwire_pa_n pa_n vss 15f

* sampling edge at tedge behind 50 ohm, and one UI earlier a first edge in the running case
vclkfirst clksrc clkmid pulse(0 {@VDDD@ * running} {tedge - 825p} 50p 50p 350p 100n)
vclk clkmid 0 pulse(0 @VDDD@ {tedge - 25p} 50p 50p 350p 100n)
rclk clksrc clk 50
cclk clk 0 20f

* tap code @CODE@
vt4 tap4 0 @TAP4@
vt3 tap3 0 @TAP3@
vt2 tap2 0 @TAP2@
vt1 tap1 0 @TAP1@
vt0 tap0 0 @TAP0@

xdfe pa_p pa_n clk tap4 tap3 tap2 tap1 tap0 isum idac dout vdda vddd vss dfe_loop
cdout dout 0 20f

* previous decision
.ic v(xdfe.q)={@VDDD@ * previous} v(xdfe.qb)={@VDDD@ * (1 - previous)}

.control
set num_threads=1
save clk xdfe.ck xdfe.sb xdfe.rb xdfe.q xdfe.qb xdfe.outp xdfe.outn

* static slicer input at two drive levels
reset
tran 5p 2.91n 0 @LIMIT@
let slicer_diff = v(xdfe.outp) - v(xdfe.outn)
meas tran zero find slicer_diff at=2.9n
set zero = $&zero
let half = (v(xdfe.q)[0] + v(xdfe.qb)[0]) / 2
set half = $&half
alterparam vin = 10m
reset
tran 5p 2.91n 0 @LIMIT@
let slicer_diff = v(xdfe.outp) - v(xdfe.outn)
meas tran ten find slicer_diff at=2.9n
let gain = (ten - $zero) / 10m
set gain = $&gain
let drive = (@TARGET@ - $zero) / gain
set drive = $&drive
echo "zero = $zero"
echo "gain = $gain"
echo "drive = $drive"

* isolated edge, the previous decision from the initial condition
alterparam vin = $drive
reset
tran 1p @TSTOP@ 0 @LIMIT@
let slicer_diff = v(xdfe.outp) - v(xdfe.outn)
wrdata isolated.txt v(clk) v(xdfe.ck) v(xdfe.sb) v(xdfe.rb) v(xdfe.q) v(xdfe.qb) slicer_diff

* Running case: a first edge one UI ahead decides the other way against about twice the tap
* weight. Its tap step is still settling at the timed edge, so the drive is trimmed once for the
* target at the timed ck edge, where the slicer starts to sample.
alterparam running = 1
alterparam previous = @OTHER@
reset
tran 2p @TTRIAL@ 0 @LIMIT@
let slicer_diff = v(xdfe.outp) - v(xdfe.outn)
meas tran t_ck when v(xdfe.ck)=$half rise=1 td=@TFROM@
meas tran trial find slicer_diff at=$&t_ck
let drive = $drive + (@TARGET@ - trial) / $gain
set drive = $&drive
echo "running_drive = $drive"
alterparam vin = $drive
reset
tran 1p @TSTOP@ 0 @LIMIT@
let slicer_diff = v(xdfe.outp) - v(xdfe.outn)
wrdata running.txt v(clk) v(xdfe.ck) v(xdfe.sb) v(xdfe.rb) v(xdfe.q) v(xdfe.qb) slicer_diff
.endc
.end
