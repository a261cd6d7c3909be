* Receiver with its analog loops brought out for probing
.subckt open_receiver iin tia_fb dummy_in dummy_fb sink clk ibias tap4 tap3 tap2 tap1 tap0 dout vdda vddd vss

xbias ibias isum idac iloop vdda vss bias
xtia iin vtia tia_fb vdda vss tia
xdummy vref dummy_in dummy_fb vdda vss tia_dummy
xpost vtia vref pa_p pa_n vdda vss postamp
xoffset pa_p pa_n sink iloop vdda vss offset_loop
xdfe pa_p pa_n clk tap4 tap3 tap2 tap1 tap0 isum idac dout vdda vddd vss dfe_loop

* estimated wire loads, as in rx_frontend
cwire_iin iin vss 10f
cwire_vtia vtia vss 8f
cwire_vref vref vss 8f
cwire_pa_p pa_p vss 15f
cwire_pa_n pa_n vss 15f
cwire_clk clk vss 20f
cwire_isum isum vss 10f
cwire_idac idac vss 10f

.ends open_receiver
