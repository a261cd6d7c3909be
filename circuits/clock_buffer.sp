* Clock buffer
.subckt clock_buffer clk ck vddd vss

* first stage
xfirstp ckb clk vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 8 fF at the clk pin
xfirstn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ skewed for a fast falling ckb, the sampling edge

* second stage
xsecondp ck ckb vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 30 fF of slicer tail and precharge gates, skewed for the rising ck
xsecondn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ falling ck only starts the precharge
.ends
