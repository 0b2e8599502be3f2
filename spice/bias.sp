.subckt bias iref en ib_cp ib_vco ib_buf ib_quad ib_div ib_mon vdd vss

* ENABLE
xmi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoff1 iref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ takes iref when disabled
xmoff2 pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff3 pcasc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT MIRROR
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87  $ 4 um long for output resistance, 0.17 V overdrive
xmn1 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmn2 pcasc iref vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
cw_iref iref vss 20f  $ input route

* CASCODE BIAS
* The weak diode sets the cascode gates about 0.2 V below the mirror gates, which leaves the mirror in saturation and the output free up to vdd - 0.36 V.
xmcb pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.38 V overdrive
xmp0 ref_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87  $ 0.16 V overdrive
xmc0 pgate pcasc ref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
cw_pgate pgate vss 30f  $ gate line to six outputs
cw_pcasc pcasc vss 30f

* OUTPUTS
xmp1 cp_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmc1 ib_cp pcasc cp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmp2 vco_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmc2 ib_vco pcasc vco_mid vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmp3 buf_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmc3 ib_buf pcasc buf_mid vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
* The quad takes 22.5 uA: at 20 uA the drawn latch pair's outputs swung 0.26 V at ss and div2 lost count,
* and at 25 uA a converter stopped toggling at duty code 63 at ss.
xmp4 quad_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=1 nf=2 ad=5.87 as=5.87 pd=41.37 ps=41.37
xmc4 ib_quad pcasc quad_mid vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=1 nf=2 ad=5.87 as=5.87 pd=41.37 ps=41.37
xmp5 div_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmc5 ib_div pcasc div_mid vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmp6 mon_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmc6 ib_mon pcasc mon_mid vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
.ends bias

