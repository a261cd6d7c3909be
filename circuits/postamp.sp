* Post-amplifier
.subckt postamp vtia vref pa_p pa_n vdda vss

.param wpa = 8 $ 0.16 of the TIA NMOS width for 0.3 mA a side: DIBL at the 1.6 V drain

* input pair
xmp pa_p vtia vss vss sky130_fd_pr__nfet_01v8_lvt w={wpa} l=0.15 ad={wpa*0.29} as={wpa*0.29} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}
xmn pa_n vref vss vss sky130_fd_pr__nfet_01v8_lvt w={wpa} l=0.15 ad={wpa*0.29} as={wpa*0.29} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)}

* loads
xrp vdda pa_p vss sky130_fd_pr__res_high_po w=2.85 l=4.1 $ about 600 ohm for a gain of 1.6
xrn vdda pa_n vss sky130_fd_pr__res_high_po w=2.85 l=4.1

.ends postamp
