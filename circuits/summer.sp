* DFE summer
.subckt summer inp inn q qb tail_tap isum outp outn vdda vss

* split loads
* A divider load (to vdda and to vss) sets the output common mode as a fraction of the
* supply, so the PTAT tail current and the poly spread move it less than a plain pull-up would.
xrup vdda outp vss sky130_fd_pr__res_high_po w=5 l=25 $ 1.7k, large for load matching
xrun vdda outn vss sky130_fd_pr__res_high_po w=5 l=25
xrdp outp vss vss sky130_fd_pr__res_high_po w=2 l=43 $ 7.2k, common mode near 0.8 vdda
xrdn outn vss vss sky130_fd_pr__res_high_po w=2 l=43

* main pair
xmp outn inp sp vss sky130_fd_pr__nfet_01v8 w=16 nf=2 l=0.5 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 8 um2 for 2 mV offset, drain shared
xmn outp inn sn vss sky130_fd_pr__nfet_01v8 w=16 nf=2 l=0.5 ad=2.32 as=4.64 pd=16.58 ps=33.16
xrs sp sn vss sky130_fd_pr__res_high_po w=1.41 l=1.9 $ 0.7k, gain 1.1 and linear to 100 mV

* tails
xmd isum isum vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode
xmtp sp isum vss vss sky130_fd_pr__nfet_01v8 w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ 5.5x: 0.11 mA a side
xmtn sn isum vss vss sky130_fd_pr__nfet_01v8 w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58

* tap pair
xmq outp q tail_tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: low gate-drain kick
xmqb outn qb tail_tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends summer
