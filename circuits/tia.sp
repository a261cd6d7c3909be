* Transimpedance amplifier
.subckt tia iin vtia fb vdda vss fingers=4
* Every device is a parallel set of unit fingers, so the dummy (one finger) is an
* exact replica with the same model bin and trip point.

* inverter
xmn vtia iin vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m={fingers} mult={fingers} $ 14 um at four fingers: 1 mA at tt
xmp vtia iin vdda vdda sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 m={fingers} mult={fingers} $ twice the NMOS: trip point near 0.84 V

* diode-connected inverter load
* The load holds the open-loop gain near 6 as a ratio of transconductances, so
* the closed-loop bandwidth moves little over corners.
xln vtia vtia vss vss sky130_fd_pr__nfet_01v8_lvt w=1.12 l=0.6 ad=0.32 as=0.32 pd=2.82 ps=2.82 m={fingers} mult={fingers} $ 0.32 of the NMOS width at four times its length
xlp vtia vtia vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.24 l=1.4 ad=0.65 as=0.65 pd=5.06 ps=5.06 m={fingers} mult={fingers} $ inverter ratio, so the trip point is shared

* feedback resistor
* Its far end is the fb pin, which the top level ties to iin. The loop-gain bench
* opens the loop there.
xrf vtia fb vss sky130_fd_pr__res_high_po w=0.35 l=28.6 m={fingers} mult={fingers} $ 29 kohm a finger, 7.3 kohm in all: 6.1 kohm and 500 MHz closed loop
.ends tia
