* StrongARM slicer
.subckt slicer inp inn ck sb rb vddd vss

* clocked tail
* The preamplifier's outputs sit 0.12 to 0.25 V below vddd. A strong tail let dp and dn collapse before
* the input pair had any gain, and the regenerative pair's mismatch then set the offset, so
* the tail is kept small at some cost in speed.
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 12 um gave 5.4 mV of offset with a pair at l = 0.15, 9 um 3.9 mV

* input pair
xinputp dp inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ l = 0.3 took the loop to 720 ps at ss_cold, l = 0.15 the offset to 5.1 mV
xinputn dn inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror of xinputp

* No kickback cancellation devices or neutralising devices on the inputs. Both were tried: devices
* whose channels vanish as the pair's form, released through a resistor from ck, and cross-coupled
* overlap devices against the pair's gate-drain charge. On the schematic they held the kick under 8%,
* but in the drawn cell the release timing moved with the wiring (34% at ss_hot) and their gate area,
* diffusion and the common-mode charge they add at the precharge edge added 60 and 115 ps to the loop
* at ss_cold. The kick that remains, from the pair alone, is printed by the kick bench.

* regenerative pair
* Low-threshold devices, because at ss_cold the outputs stall near 1 V, where a regular NMOS has
* 0.2 V of overdrive and a regular PMOS almost none. The LVT PMOS needs l = 0.35 um.
xnlatchs outs outr dp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the losing output slews through it
xnlatchr outr outs dn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror of xnlatchs
xplatchs outs outr vddd vddd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider was slower, more load than gain
xplatchr outr outs vddd vddd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xplatchs

* precharge
* ck is low for only about 200 ps at ss_cold. At 3 and 4 um the drawn cell began the next evaluation
* with the last decision's losing side 0.2 V short of the other, and repeated that decision against
* 100 mV of input.
xprechs outs ck vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ also recharges dp through xnlatchs
xprechr outr ck vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of xprechs
xprechdp dp ck vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xprechdn dn ck vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror of xprechdp
xeqd dp ck dn vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dp and dn rise together, so the precharge kick is common mode
xeqo outs ck outr vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ at 1 um the last decision's loser was still 160 mV low at the next edge, ss_cold

* first buffers
* The winning output dips to about 0.9 V before it recovers at the fast corners, and further for a
* small input. The LVT PMOS puts the threshold high, so the losing output is seen early at the slow
* corners. The cross-coupled pair on sn and rn lets the first of them to rise hold the other down:
* without it a 1 mV input at ff_hot fired both, and the latch sat at 0.3 V until ck fell.
xsinv1p sn outs vddd vddd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ LVT, so sn rises as outs passes 0.8 V at ss_cold, not 0.4 V
xsinv1n sn outs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ see xsinv1p
xrinv1p rn outr vddd vddd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of xsinv1p
xrinv1n rn outr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xsinv1n
xslock sn rn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um still let both fire at 1 mV; 10 ps at ss_hot
xrlock rn sn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xslock

* output gates, sb = nand(ck, sn)
* sb and rb are pulled high as soon as ck falls rather than when outs and outr recover, so
* the coupling of their rising edges into the latch is over well before the next sample.
xsckp sb ck vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ at 3 um sb was 0.8 V short of the rail at the next edge at ss_cold
xsinv2p sb sn vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds sb high during evaluation
xsinv2n sb sn xsb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sn arrives last, so it sits next to sb
xsckn xsb ck vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack as strong as one 3 um NMOS
xrckp rb ck vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of xsckp
xrinv2p rb rn vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xsinv2p
xrinv2n rb rn xrb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of xsinv2n
xrckn xrb ck vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of xsckn

.ends slicer
