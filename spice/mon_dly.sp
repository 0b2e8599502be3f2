.subckt mon_dly start stop code0 code1 code2 code3 code4 code5 code6 start_late stop_late vdd vss

* START PATH
* The bank loads the falling node m, where the nfet switches pass the whole edge.
xinv_in start_m start vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; about 0.8 ps a bank unit
xinv_ip start_m start vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinv_on start_late start_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_op start_late start_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_m start_m vss 2f ; bank routing
* No fixed load beyond the bank: code 0 must reach below the rise-to-rise interval at ss.

* FINE BANK
* Each bit is 2^k copies of one unit (0.42 um switch, 0.42 um gate), so the steps stay equal.
xsw0 b0 code0 start_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap0 vss b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1 b1 code1 start_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcap1 vss b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsw2 b2 code2 start_m vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcap2 vss b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsw3 b3 code3 start_m vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xcap3 vss b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsw4 b4 code4 start_m vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
xcap4 vss b4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.949 as=1.949 pd=14.02 ps=14.02
xsw5 b5 code5 start_m vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46
xcap5 vss b5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46

* COARSE BIT
xsw6 b6 code6 start_m vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xcap6 b6 vss sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 ; about 45 fF, about 45 ps at tt

* STOP PATH
* The same two inverters without the bank, so both lines reach the amplifier with like edges.
xinv_sn stop_m stop vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv_sp stop_m stop vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinv_tn stop_late stop_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_tp stop_late stop_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mon_dly
