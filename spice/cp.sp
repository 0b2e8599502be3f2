.subckt cp up upb dn dnb vctrl preset vc_low vc_high ibias vdd vss

* BIAS DISTRIBUTION
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 20 uA in, about 0.75 V
xmb1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA unit for PMOS tails
cw_pbias pbias vss 10f  $ bias line across the cell

* PUMP CURRENT REFERENCE
* Ladder taps at 2/9 and 3/4 of vdd set the window thresholds, and the 4/9 tap sets Vref.
xrla1 vdd la8 vss sky130_fd_pr__res_high_po_0p35 l=9.1  $ 10k units, 20 uA ladder
xrla2 la8 la7 vss sky130_fd_pr__res_high_po_0p35 l=9.1
xrla3 la7 la6 vss sky130_fd_pr__res_high_po_0p35 l=9.1
xrla4 la6 la5 vss sky130_fd_pr__res_high_po_0p35 l=9.1
xrla5 la5 la4 vss sky130_fd_pr__res_high_po_0p35 l=9.1
xrla6 la4 la3 vss sky130_fd_pr__res_high_po_0p35 l=9.1
xrla7 la3 la2 vss sky130_fd_pr__res_high_po_0p35 l=9.1
xrla8 la2 la1 vss sky130_fd_pr__res_high_po_0p35 l=9.1
xrla9 la1 vss vss sky130_fd_pr__res_high_po_0p35 l=9.1
xrlb1 vdd vth_high vss sky130_fd_pr__res_high_po_0p35 l=24.2  $ 25k units, 18 uA ladder
xrlb2 vth_high lb2 vss sky130_fd_pr__res_high_po_0p35 l=24.2
xrlb3 lb2 lb1 vss sky130_fd_pr__res_high_po_0p35 l=24.2
xrlb4 lb1 vss vss sky130_fd_pr__res_high_po_0p35 l=24.2
xrf la4 vref vss sky130_fd_pr__res_high_po_0p35 l=49.2  $ 50k with 10 pF, 320 kHz supply filter
xcf vref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* Vref across Rcp. Rcp is two copies of R1 in series, so Icp x R1 depends on vdd alone.
xmva vref_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 20 uA tail
xmv1 vref_mirror vref vref_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87  $ wide for low Vgs, leaves the tail 0.24 V at ss (125 C) and 0.16 V at ss and -40 C
xmv2 follower_gate rcp vref_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
xmv3 vref_mirror vref_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ low Vsg keeps the output side in saturation
xmv4 follower_gate vref_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xccv follower_gate vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ dominant pole, 0.45 pF
xmfol pref follower_gate rcp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ wide lvt follower, 0.3 V left across it
xrcp1 rcp rcp_mid vss sky130_fd_pr__res_high_po_0p35 l=14.1  $ R1 geometry, 26.7 uA at 0.8 V
xrcp2 rcp_mid vss vss sky130_fd_pr__res_high_po_0p35 l=14.1
xmpr pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=2 ad=13.92 as=13.92 pd=96.87 ps=96.87  $ two 32/2 units, 0.16 V overdrive, 2x length for output resistance
xmpn nref_shift pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=2 ad=13.92 as=13.92 pd=96.87 ps=96.87
xmns nref_shift nref_shift nref vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ level shift puts xmpn at the Vsd of xmpr
xmnr nref nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87  $ two 10/2 units, 0.15 V overdrive
cw_pref pref vss 20f
cw_nref nref vss 20f

* Preset stops the pump so that a running PFD can't pull vctrl off the preset level.
xmkp pref presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkn nref preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PUMP
xmpu src_up pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=2 nf=15 ad=74.24 as=74.24 pd=516.64 ps=516.64  $ 7.5x reference, 200 uA
xmnd src_dn nref vss vss sky130_fd_pr__nfet_01v8 w=150 l=2 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64  $ 7.5x reference, 200 uA
xsu1 vctrl upb src_up vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ twice the NMOS width for equal drop
xsu2 dump up src_up vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsd1 vctrl dn src_dn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ minimum length, low injected charge
xsd2 dump dnb src_dn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_src_up src_up vss 10f
cw_src_dn src_dn vss 10f
cw_vctrl vctrl vss 30f  $ pump to filter route

* DUMP REPLICA
* NMOS and PMOS halves in parallel cover the window from 0.40 V to vdd - 0.45 V.
xmrt tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45  $ 80 uA, dump error is the idle mismatch current over gm
xmra1 rep_n_mirror vctrl tail_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xmra2 dump dump tail_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xmra3 rep_n_mirror rep_n_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87
xmra4 dump rep_n_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=2 ad=8.7 as=8.7 pd=60.87 ps=60.87
xmrp tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45  $ 80 uA
xmrb1 rep_p_mirror vctrl tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ low Vsg for the upper half of the window
xmrb2 dump dump tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
xmrb3 rep_p_mirror rep_p_mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
xmrb4 dump rep_p_mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF holds dump through a one-sided pulse

* LOW WINDOW COMPARATOR
xmlt tail_low pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA
xml1 low_mirror la2 tail_low tail_low sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml2 low_out vctrl tail_low tail_low sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml3 low_mirror low_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4 low_out low_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml5 low_stage low_out vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4x the mirror so it beats the 10 uA load at ss
xml6 low_stage pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA load
xml7 vc_low low_stage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml8 vc_low low_stage vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HIGH WINDOW COMPARATOR
xmht tail_high ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 10 uA
xmh1 high_mirror vctrl tail_high vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmh2 high_out vth_high tail_high vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmh3 high_mirror high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh4 high_out high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh5 high_stage high_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh6 high_stage ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 10 uA load
xmh7 vc_high high_stage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh8 vc_high high_stage vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PRESET
xmi1 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2 presetb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1 div_top presetb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ about 40 Ohm, matches the NMOS switch
xrd1 div_top div_mid vss sky130_fd_pr__res_high_po_1p41 l=9.6  $ 2.5k, 1.3k source for 40 pF
xrd2 div_mid div_bot vss sky130_fd_pr__res_high_po_1p41 l=9.6
xmd2 div_bot preset vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
xmt1 vctrl preset div_mid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xmt2 vctrl presetb div_mid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
.ends cp

