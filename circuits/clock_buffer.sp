* Clock buffer
.subckt clock_buffer clk ck vddd vss

* first stage
xfirstp ckb clk vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um let ck fall before the tap step was done at ss_cold
xfirstn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=16 nf=2 l=0.15 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ skewed for a fast falling ckb, the sampling edge

* second stage
* ck drives the slicer's tail, precharge and set and reset gates, about 60 fF with its wiring.
xsecondp ck ckb vddd vddd sky130_fd_pr__pfet_01v8 w=48 nf=4 l=0.15 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ skewed for the rising ck
xsecondn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=20 nf=4 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ a fast fall gives the slicer's precharge the time it needs; 8 um left sb 70 mV off its rail at the next edge at ss_hot

.ends clock_buffer
