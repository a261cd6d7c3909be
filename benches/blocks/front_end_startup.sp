* Front-end start-up with 10 uA mean photocurrent
.include ../../circuits/tia.sp
.include ../../circuits/tia_dummy.sp
.include ../../circuits/offset_loop.sp
.include ../../circuits/bias.sp

* supply ramp, 2 us
vdda vdda 0 pwl 0 0 2u {vdd}
vss vss 0 0

* bias reference, which comes up with the supply
bref vdda ibias i = 20u*(temper+273.15)/300.15*min(max(v(vdda)/{vdd},0),1)
rref vdda ibias 1meg

* photodiode
ipd vss iin dc 10u
cpd iin vss 200f

* front end
xtia iin vtia iin vdda vss tia
xdummy vref dummy_in dummy_in vdda vss tia_dummy
xloop pa_p pa_n iin iloop vdda vss offset_loop
xbias ibias isum idac iloop vdda vss bias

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
save pa_p pa_n xloop.sg
tran 10n 200u 0 20n
let pdiff = v(pa_p)-v(pa_n)
meas tran final_v avg pdiff from=190u to=200u
let err = abs(pdiff-final_v)
meas tran errmax_v max err from=2u to=200u
let tramp = 2u
if errmax_v < 5m
  let settle_us = 0
else
  meas tran tlast_s when err=5m cross=last
  let settle_us = (tlast_s-tramp)*1e6
end
let final_mv = final_v*1e3
echo "final_offset_mv = $&final_mv"
echo "settle_us = $&settle_us"
.endc
.end
