* Clock buffer
.subckt clock_buffer clk ck vddd vss

* first stage
xfirstp ckb clk vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 8 fF at the clk pin
xfirstn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ skewed for a fast falling ckb, the sampling edge

* second stage
xsecondp ck ckb vddd vddd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 60 fF of slicer gates and wire, skewed for the rising ck
xsecondn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ falling ck only starts the precharge
.ends clock_buffer
