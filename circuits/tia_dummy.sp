* Dummy TIA
.subckt tia_dummy vref din fb vdda vss

* one-finger core
* The top level ties fb to din; the loop-gain bench opens the loop there.
xcore din dout fb vdda vss tia fingers=1
xcin din vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, a quarter of the photodiode

* reference low-pass
xrlp dout vref vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm
xclp vref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF: 80 kHz
.ends tia_dummy
