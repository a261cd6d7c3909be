* SR latch
.subckt sr_latch sb rb q qb tq tqb dout vddd vss

* input inverters
xsetinvp s sb vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 12 ps off the loop at ss_hot against 4 um; 8 um held sb 80 mV off its rail at the next edge
xsetinvn s sb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ see xsetinvp
xresetinvp r rb vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror of xsetinvp
xresetinvn r rb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror of xsetinvn

* output drivers
xsetup q sb vddd vddd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 30 fF on q with the tap driver, straight from sb
xsetdown qb s vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 20 fF on qb, one inverter later
xresetup qb rb vddd vddd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror of xsetup
xresetdown q r vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror of xsetdown

* gated keepers
* Each keeper branch is cut by the input that drives its node the other way, so the keepers
* never fight a new decision. 1 um keepers were 20 ps faster at ss_hot but let q overshoot its
* rail by 80 mV as sb recovers.
xkeepqp1 q qb kqp vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds q high
xkeepqp2 kqp r vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cut while r resets q
xkeepqn1 q qb kqn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds q low
xkeepqn2 kqn sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cut while sb sets q
xkeepqbp1 qb q kqbp vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xkeepqp1
xkeepqbp2 kqbp s vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xkeepqp2
xkeepqbn1 qb q kqbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xkeepqn1
xkeepqbn2 kqbn rb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xkeepqn2

* tap drivers
* The tap pair's gates follow q and qb through inverters. q and qb overshoot their rails by 40 to
* 60 mV as sb and rb return high, and on the tap gates that pushed the summer output out of the
* tap step's band after it had settled.
xtapp tq qb vddd vddd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rises ahead of the other gate's fall, so the tap tail never starves
xtapn tq qb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtapbp tqb q vddd vddd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtapbn tqb q vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output inverter
xoutp dout qb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 fF load, kept small to spare qb
xoutn dout qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS width

.ends sr_latch
