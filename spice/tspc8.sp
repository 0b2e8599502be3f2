.subckt tspc8 in fb vdd vss

* RIPPLE CHAIN
* Each later stage is clocked by the inverse of the stage before it, so it
* toggles on the falling edge of that stage's output.
xstage1 in q1 vdd vss tspc8_toggle
xinv1n c2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on the dynamic node
xinv1p c2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2x for equal edges

xstage2 c2 q2 vdd vss tspc8_toggle
xinv2n c3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on the dynamic node
xinv2p c3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2x for equal edges

xstage3 c3 q3 vdd vss tspc8_toggle

* OUTPUT BUFFER
xinv3n q3b q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on the dynamic node
xinv3p q3b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2x for equal edges
xinv4n fb q3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 fF of PFD input and route
xinv4p fb q3b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x for equal edges

cw_c2 c2 vss 1f ; local routing
cw_c3 c3 vss 1f ; local routing
cw_q3b q3b vss 0.5f ; local routing
.ends tspc8

.subckt tspc8_toggle clk q vdd vss
* input latch, open while clk is low
xd1p mid q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked pull-up, 2x
xd2p a clk mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked pull-up, 2x
xd1n a q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum, a has a whole half period

* precharged stage
xp1p b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge within the low phase
xp1n b a foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked evaluate, 2x
xp2n foot clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked evaluate, 2x

* output stage, holds while clk is low
xo1p q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; rises against the stage load
xo1n q clk tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked pull-down, 2x
xo2n tap b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stacked pull-down, 2x
.ends tspc8_toggle
