* DFE summer
.subckt summer inp inn q qb tail_tap isum outp outn vdda vss

* loads
* Plain pull-ups keep the output pole near 30 ps with the slicer attached, so the tap step
* settles and the slicer kicks die out well before the next sample. The common mode sits
* about 0.2 V below vdda.
xrp vdda outp vss sky130_fd_pr__res_high_po w=5.73 l=12.85 $ 0.8 k, 0.18 V drop at 0.22 mA, head 7%
xrn vdda outn vss sky130_fd_pr__res_high_po w=5.73 l=12.85

* main pair
xmp outn inp sp vss sky130_fd_pr__nfet_01v8 w=16 nf=2 l=0.5 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 8 um2 for the offset, drain shared
xmn outp inn sn vss sky130_fd_pr__nfet_01v8 w=16 nf=2 l=0.5 ad=2.32 as=4.64 pd=16.58 ps=33.16

* degeneration
* Four strips at a drawable width, each long enough that the body, not the contact head,
* sets the value and its temperature coefficient.
xrs1 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=3.84 $ 4 x 290 ohm for a gain of 1.4, head a fifth
xrs2 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=3.84
xrs3 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=3.84
xrs4 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=3.84

* tails
xmd isum isum vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode
xmtp sp isum vss vss sky130_fd_pr__nfet_01v8 w=44 nf=4 l=1 ad=6.38 as=9.57 pd=45.16 ps=67.74 $ 11x: 0.22 mA a side
xmtn sn isum vss vss sky130_fd_pr__nfet_01v8 w=44 nf=4 l=1 ad=6.38 as=9.57 pd=45.16 ps=67.74

* tap pair
xmq outp q tail_tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: low gate-drain kick
xmqb outn qb tail_tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* neutralisation
* Each dummy couples its latch output into the opposite summer output. It cancels the
* gate-drain charge of the tap pair and adds a little lead, so the tap step starts at the latch edge.
xnq outn q outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the overlap of xmq
xnqb outp qb outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends summer
