* DFE summer
.subckt summer inp inn q qb tail_tap isum outp outn vdda vss

* loads
* The tap step settles through these, so they are kept at 0.5 k, with 0.38 mA a side for a 0.19 V
* drop. At 0.4 k the stage pole passed the ac bench's 20 GHz sweep at the fast corners.
xrp1 vdda outp vss sky130_fd_pr__res_high_po w=5.73 l=16.34 $ 1 k a strip, two a side for ABBA placement
xrp2 vdda outp vss sky130_fd_pr__res_high_po w=5.73 l=16.34
xrn1 vdda outn vss sky130_fd_pr__res_high_po w=5.73 l=16.34
xrn2 vdda outn vss sky130_fd_pr__res_high_po w=5.73 l=16.34

* main pair
xmp1 outn inp sp vss sky130_fd_pr__nfet_01v8 w=16 nf=2 l=0.5 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 16 um2 a side for the offset
xmp2 outn inp sp vss sky130_fd_pr__nfet_01v8 w=16 nf=2 l=0.5 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmn1 outp inn sn vss sky130_fd_pr__nfet_01v8 w=16 nf=2 l=0.5 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmn2 outp inn sn vss sky130_fd_pr__nfet_01v8 w=16 nf=2 l=0.5 ad=2.32 as=4.64 pd=16.58 ps=33.16

* degeneration
* Four strips at a drawable width, each long enough that the body, not the contact head,
* sets most of the value. A gain of 1.5 divides down the slicer's offset. More gain would
* compress a 150 mV input by over 5% at tt, because the output swing is held to twice the drop.
xrs1 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=3 $ 4 x 240 ohm, head a quarter
xrs2 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=3
xrs3 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=3
xrs4 sp sn vss sky130_fd_pr__res_high_po w=5.73 l=3

* tails
xmd isum isum vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode
xmtp sp isum vss vss sky130_fd_pr__nfet_01v8 w=70.4 nf=8 l=1 ad=10.21 as=12.76 pd=72.72 ps=90.9 $ 17.6x, 0.38 mA a side at tt
xmtn sn isum vss vss sky130_fd_pr__nfet_01v8 w=70.4 nf=8 l=1 ad=10.21 as=12.76 pd=72.72 ps=90.9

* tap pair
xmq outp q tail_tap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um recharged the tail too slowly at small codes
xmqb outn qb tail_tap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* neutralisation
* Each dummy couples its gate into the opposite summer output with both overlaps, which equals the
* gate-drain overlap of a tap device twice its width. A dummy of the tap device's own width gave the
* step a lead, which overshot by several times the 10% band at the small codes of the fast corners.
xnq outn q outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnqb outp qb outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends summer
