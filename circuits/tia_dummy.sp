* Dummy TIA
.subckt tia_dummy vref din fb vdda vss

* one-finger core
* The top level ties fb to din; the loop-gain bench opens the loop there.
xcore din dout fb vdda vss tia fingers=1
xcin din vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, a quarter of the photodiode

* reference low-pass
xrlp dout vref vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm
* The filter capacitor is split between vdda and vss in the ratio by which the TIA
* output follows vdda (0.37 to 0.42 over corners, 1 to 300 MHz), so vref follows
* supply ripple as vtia does above the 80 kHz corner as well as below it.
xclpt vdda vref sky130_fd_pr__cap_mim_m3_1 w=44.1 l=44.1 $ 3.9 pF, 0.4 of the total
xclpb vref vss sky130_fd_pr__cap_mim_m3_1 w=54.25 l=54.25 $ 6 pF: 80 kHz with the top half
.ends tia_dummy
