* Slicer preamplifier
.subckt preamp inp inn outp outn isum vddd vss

* loads
* The StrongARM's kick and its precharge push land here rather than on the summer output, which
* carries the tap step. About 1.1 k with the StrongARM's pair on it keeps the pole at 4 to 6 GHz.
xrp vddd outp vss sky130_fd_pr__res_high_po w=2.85 l=9
xrn vddd outn vss sky130_fd_pr__res_high_po w=2.85 l=9

* input pair
xinputp outn inp tail vss sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.25 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ gain 2 to 2.6, so the StrongARM's offset counts at half or less
xinputn outp inn tail vss sky130_fd_pr__nfet_01v8 w=16 nf=4 l=0.25 ad=2.32 as=3.48 pd=17.16 ps=25.74

* tail, from the summer's bias line
xtail tail isum vss vss sky130_fd_pr__nfet_01v8 w=54 nf=6 l=1 ad=7.83 as=10.44 pd=55.74 ps=74.32 $ 13.5 times the summer's 4 um diode: 0.27 mA at tt

.ends preamp
