* Transimpedance amplifier
.subckt tia iin vtia fb vdda vss fingers=4
* Every transistor is a parallel set of unit fingers, so the dummy (one finger) is an
* exact replica with the same model bin and trip point.

* inverter
xmn vtia iin vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={fingers} mult={fingers} $ l over the minimum: less drain conductance at ff_hot
xmp vtia iin vdda vdda sky130_fd_pr__pfet_01v8_lvt w=7 l=0.6 ad=2.03 as=2.03 pd=14.58 ps=14.58 m={fingers} mult={fingers} $ trip point near 0.83 V

* diode-connected inverter load
* The load sets the open-loop gain as a ratio of transconductances. The lengths
* were found by sweeping the TIA block at the process, supply and temperature
* extremes: with these, the load's gain and the inverter's drain conductance
* move together and the open-loop gain stays between 5.5 and 6.1. With the
* inverter at l = 0.15 um it was 4.9 to 6.4, because the drain conductance rose
* with the current, and the bandwidth spread with it.
xln vtia vtia vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m={fingers} mult={fingers}
xlp vtia vtia vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 m={fingers} mult={fingers}

* supply share of the input capacitance
* The gate capacitance of this device ties iin to vdda, so that the input node
* divides supply ripple in about the same ratio as the trip point (0.38 at tt).
* Without it vtia follows vdda at 0.56 at 300 MHz instead of 0.37. A PMOS in
* inversion rather than a MIM capacitor, so it does not move with the capacitor
* corner.
xcs vdda iin vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.3 l=0.6 ad=0.667 as=0.667 pd=5.18 ps=5.18 m={fingers} mult={fingers} $ about 40 fF in the TIA

* feedback resistor
* Its far end is the fb pin, which the top level ties to iin. The loop-gain bench
* opens the loop there. One wide strip, not a strip a finger: the kit moves the
* width of a 0.35 um strip with the transistor corner (3% of its value), a
* 1.41 um strip by under 1%.
xrf vtia fb vss sky130_fd_pr__res_high_po w=1.41 l={27.2*4/fingers} $ 6.5 kohm in the TIA, 4 times that in the dummy
.ends tia
