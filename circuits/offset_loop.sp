* Offset-cancellation loop
.subckt offset_loop pa_p pa_n iin iloop vdda vss

* input low-pass and level shift
* The dividers drop the common mode to 0.8 of the post-amplifier level, so the
* input pair stays saturated at ss_cold, where pa_p and pa_n sit within 0.1 V of vdda.
xrinp pa_p inp vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm
xrdnp inp vss vss sky130_fd_pr__res_high_po w=0.35 l=800 $ 800 kohm
xcinp inp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF and the gate: 1 MHz
xrinn pa_n inn vss sky130_fd_pr__res_high_po w=0.35 l=200
xrdnn inn vss vss sky130_fd_pr__res_high_po w=0.35 l=800
xcinn inn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tail
xnbias iloop iloop vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA from the bias block
xntail tail iloop vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1, wide for a low vdsat: the tail node falls to 0.24 V at ff with high poly resistance

* input pair
xninp dp inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 um2: under 1 mV sigma
xninn dn inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS loads and mirrors
xpldp dp dp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA
xpldn dn dn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpout ota dp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1
xpmir mir dn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS mirror
xnmir mir mir vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnout ota mir vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dominant low-pass
xrdom ota sg vss sky130_fd_pr__res_high_po w=0.35 l=1200 $ 1.2 Mohm
xcdom sg vss sky130_fd_pr__cap_mim_m3_1 w=134 l=134 $ 36 pF: 3.7 kHz, under 5 kHz at the fast corners

* start-up clamp
* The diodes bypass the 1.2 Mohm resistor while the loop is far from balance, so
* the OTA charges the 36 pF at its full output current after power-up. They are
* off in normal operation.
xnup sg ota ota vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xndn ota sg sg vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* current sink
* The sink's drain and gate-drain capacitance load iin against vss and upset the supply split that
* xcs sets in the TIA; an 8/0.5 um sink raised the vdda-to-slicer gain at 300 MHz from 0.084 to 0.116
* at ss_cold.
xnsink iin sg snk vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 100 uA at ss_hot with 0.35 V from iin to snk, the least drain
xrsink snk vss vss sky130_fd_pr__res_high_po w=0.35 l=3.1 $ 4 kohm: 0.4 V at a 100 uA mean, the noise share about 40 nA
.ends offset_loop
