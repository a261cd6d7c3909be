* StrongARM slicer
.subckt slicer inp inn ck sb rb vddd vss

* clocked tail
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast pull-down of the pair sources at the ck edge

* input pair
xinputp dp inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.4 um2 for the offset, minimum length for speed
xinputn dn inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror of xinputp

* regenerative pair
xnlatchs outs outr dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of the input pair
xnlatchr outr outs dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of xnlatchs
xplatchs outs outr vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider was slower, more load than gain
xplatchr outr outs vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xplatchs

* precharge
xprechs outs ck vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ also recharges dp through xnlatchs
xprechr outr ck vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xprechs
xprechdp dp ck vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles dp and dn to within 1 mV before the next edge
xprechdn dn ck vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xprechdp

* output buffers
* The losing side of the regenerative pair dips to about 1 V before it recovers. We buffer both
* sides with a low-threshold inverter so the dip never reaches the latch, whose load on an
* unbuffered output depended on its state and gave 3 mV of hysteresis.
xsinv1p sn outs vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ against xsinv1n, a threshold near 0.75 V
xsinv1n sn outs vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ see xsinv1p
xrinv1p rn outr vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xsinv1p
xrinv1n rn outr vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xsinv1n
xsinv2p sb sn vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ only restores sb during the precharge
xsinv2n sb sn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast falling sb into the latch load
xrinv2p rb rn vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirror of xsinv2p
xrinv2n rb rn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xsinv2n
.ends
