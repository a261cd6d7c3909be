* Post-amplifier
.subckt postamp vtia vref pa_p pa_n vdda vss

.param wpa = 8 $ 0.67 mA a side at tt (0.26 to 1.15 over corners): DIBL at the 1.6 V drain

* input pair
xmp pa_p vtia vss vss sky130_fd_pr__nfet_01v8_lvt w={wpa} l=0.15 ad={wpa*0.29} as={wpa*0.29} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}
xmn pa_n vref vss vss sky130_fd_pr__nfet_01v8_lvt w={wpa} l=0.15 ad={wpa*0.29} as={wpa*0.29} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}

* loads
xrp vdda pa_p vss sky130_fd_pr__res_high_po w=2.85 l=4.1 $ about 600 ohm
xrn vdda pa_n vss sky130_fd_pr__res_high_po w=2.85 l=4.1

* differential load
* It lowers the gain by a fifth (1.5 at tt) without moving the common mode,
* because no DC flows in it. The slow corners carry high poly, so they have the
* most gain and the least bandwidth, and without it the first postcursor at
* ss_cold (35 mV) was over the tap DAC's full scale (29 mV).
xrd pa_p pa_n vss sky130_fd_pr__res_high_po w=1.41 l=17.6 $ 4.3 kohm

.ends postamp
