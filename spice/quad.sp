.subckt quad clkp clkn i q ib qb ical icalb skew_i0 skew_i1 skew_i2 skew_i3 skew_i4 skew_i5 skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5 skew_ib0 skew_ib1 skew_ib2 skew_ib3 skew_ib4 skew_ib5 skew_qb0 skew_qb1 skew_qb2 skew_qb3 skew_qb4 skew_qb5 duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5 duty_ib0 duty_ib1 duty_ib2 duty_ib3 duty_ib4 duty_ib5 duty_qb0 duty_qb1 duty_qb2 duty_qb3 duty_qb4 duty_qb5 ibias vdd vss

* BIAS
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 uA diode, unit of the tails
xrtop vdd vclk vss sky130_fd_pr__res_high_po_0p35 l=6.27  $ clock gate bias at 0.6 vdd
xrbot vclk vss vss sky130_fd_pr__res_high_po_0p35 l=9.89  $ 100 uA divider, fast to settle
xcclk vclk vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 450 fF decoupling

* CLOCK COUPLING
* The clock gates are AC coupled and biased at 0.6 vdd, well below the CML common
* mode, so the tails keep their headroom at 1.71 V.
xcckp clkp ckp sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 512 fF, about 6x the clock pair gates
xcckn clkn ckn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrckp ckp vclk vss sky130_fd_pr__res_high_po_0p35 l=1.05  $ 2 kOhm, settles in about 1 ns
xrckn ckn vclk vss sky130_fd_pr__res_high_po_0p35 l=1.05

* LATCH PAIR
* The master follows while clkp is high and the slave while clkn is high, so ical
* leads qcal by a quarter of the output period.
xmaster qcalb qcal ckp ckn ical icalb ibias vdd vss quad_latch
xslave ical icalb ckn ckp qcal qcalb ibias vdd vss quad_latch

* DIV2 DUMMY LOAD
* A copy of div2's latch pair divides qcal, so its clock gates sit on a moving tail at
* div2's current as div2's gates do on ical. Clock gates tied to vss would load about
* 30 % more than div2's.
xdummy qcal qcalb ibias vdd vss quad_divcopy

* CONVERTERS
* Each converter inverts, so i is taken from icalb.
xconvi icalb ical i skew_i0 skew_i1 skew_i2 skew_i3 skew_i4 skew_i5 duty_i0 duty_i1 duty_i2 duty_i3 duty_i4 duty_i5 vdd vss quad_conv
xconvq qcalb qcal q skew_q0 skew_q1 skew_q2 skew_q3 skew_q4 skew_q5 duty_q0 duty_q1 duty_q2 duty_q3 duty_q4 duty_q5 vdd vss quad_conv
xconvib ical icalb ib skew_ib0 skew_ib1 skew_ib2 skew_ib3 skew_ib4 skew_ib5 duty_ib0 duty_ib1 duty_ib2 duty_ib3 duty_ib4 duty_ib5 vdd vss quad_conv
xconvqb qcal qcalb qb skew_qb0 skew_qb1 skew_qb2 skew_qb3 skew_qb4 skew_qb5 duty_qb0 duty_qb1 duty_qb2 duty_qb3 duty_qb4 duty_qb5 vdd vss quad_conv
.ends quad

.subckt quad_divcopy clkp clkn ibias vdd vss
xmaster sn sp clkn clkp mp mn ibias vdd vss quad_divcopy_latch
xslave mp mn clkp clkn sp sn ibias vdd vss quad_divcopy_latch
xmconvp vss sp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gates of div2's converter pair
xmconvn vss sn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends quad_divcopy

.subckt quad_divcopy_latch dp dn clkp clkn qp qn ibias vdd vss
* Same devices as div2_latch. The tail is 15 units of the quad's bias diode, which gives
* div2's 0.3 mA.
xrp vdd qp vss sky130_fd_pr__res_high_po_1p41 l=5.4
xrn vdd qn vss sky130_fd_pr__res_high_po_1p41 l=5.4
xdp qn dp track vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdn qp dn track vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhp qn qp hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhn qp qn hold vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xkp track clkp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkn hold clkn tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=15
.ends quad_divcopy_latch

.subckt quad_latch d db clk clkb outp outn ibias vdd vss
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=125  $ 2.5 mA, 125 units of the bias diode
xmclk1 sense clk tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ low Vt for headroom under the pairs
xmclk2 hold clkb tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ matches mclk1
xmsense1 outn d sense vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ steers 2.5 mA at 0.35 V swing
xmsense2 outp db sense vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ matches msense1
xmhold1 outn outp hold vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ wider than the sense pair for regeneration
xmhold2 outp outn hold vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74  $ matches mhold1
xrloadp0 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=1.14  $ three in parallel, 180 Ohm for 0.45 V swing
xrloadp1 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=1.14
xrloadp2 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=1.14
xrloadn0 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=1.14
xrloadn1 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=1.14
xrloadn2 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=1.14
.ends quad_latch

.subckt quad_conv in inb out s0 s1 s2 s3 s4 s5 d0 d1 d2 d3 d4 d5 vdd vss

* INPUT INVERTERS
* Both latch outputs are sliced and the weak cross-coupled pair holds bp and bn
* complementary, so the crossing follows the differential zero. A single-ended slicer
* would move with the latch outputs, which rise more slowly than they fall.
* The trip-point mismatch between the input inverter and the next stage sets most of the
* duty spread, so the input inverters are four times the first cut's size.
xcinp in ap sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 128 fF, about 3x the inverter gate
xrbiasp ap bp vss sky130_fd_pr__res_high_po_0p35 l=24.7  $ 25 kOhm self bias at the trip point, 3 ns with the coupling
xmninp bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ low Vt, biased near its threshold
xmpinp bp ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ trip near mid supply
xcinn inb an sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrbiasn an bn vss sky130_fd_pr__res_high_po_0p35 l=24.7
xmninn bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpinn bn an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmncrossn bn bp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, so the inputs overturn it
xmpcrossn bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size
xmncrossp bp bn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches the other half
xmpcrossp bp bn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INVERTER CHAIN
xmn1 c bp vss vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98  $ slows the fall of c most at ss, which holds the ss duty near tt's
xmp1 c bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ same ratio as the input inverter
xmn2 d c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1 mA at full drive
xmp2 d c vskew vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ starved by the skew bank
xmn3 e d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1 mA at full drive
xmp3 e d vduty vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ starved by the duty bank
xmn4 f e vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ at 2 um f fell 17 ps behind its rise at ss and 3 ps at tt
xmp4 f e vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 nf=2 ad=1.131 as=2.262 pd=8.38 ps=16.76  $ centres the duty at code 32
xmn5 g f vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ fanout of about 3
xmp5 g f vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ balanced rise and fall
xmn6 out g vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74  $ 200 fF lane load, edges near 40 ps
xmp6 out g vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ balanced rise and fall

* TRIM BANKS
* The skew bank starves the pull-up of d, which makes the rising edge of out. The duty
* bank starves the pull-up of e, which makes the falling edge of out.
* A higher skew code delays the rising edge of out and advances its falling edge, by a
* third (ff) to all (ss) as much. A higher duty code delays the falling edge and advances
* the rising edge by about half as much, and by more near code 63 at ss, where e has not
* finished rising when it is pulled down again. The calibration relies on these signs.
xskew vskew s0 s1 s2 s3 s4 s5 vdd vss quad_trim_skew  $ higher code, later rise
xduty vduty d0 d1 d2 d3 d4 d5 vdd vss quad_trim_duty  $ higher code, later fall
.ends quad_conv

.subckt quad_trim_skew vstarve b0 b1 b2 b3 b4 b5 vdd vss
* A bit at vdd opens its step, so a higher code leaves less pull-up and a later edge.
* Each step is a resistor behind its switch, which keeps the switch channels off the
* starved supply. The steps scale by 1.958 a bit at 0.3 V rather than 2, because in an
* edge the wider steps give more than their share of charge. With exactly binary
* currents the carry into bit 5 moved the edge by 1.1 ps at ss and bit 0 by 0.15 ps.
* Bit 5's resistor is longer than that scaling gives (1.2 um against 0.985 um), because
* the drawn bank's wiring made the carry into bit 5 move the edge by 1.4 ps at ss.
xmbase vstarve vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18  $ always on, sets the slowest edge
xmstep0 x0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstep0 x0 vstarve vss sky130_fd_pr__res_high_po_0p35 l=54.31
xmstep1 x1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xrstep1 x1 vstarve vss sky130_fd_pr__res_high_po_0p35 l=27.365
xmstep2 x2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xrstep2 x2 vstarve vss sky130_fd_pr__res_high_po_0p35 l=13.555
xmstep3 x3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xrstep3 x3 vstarve vss sky130_fd_pr__res_high_po_0p35 l=6.475
xmstep4 x4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xrstep4 x4 vstarve vss sky130_fd_pr__res_high_po_0p35 l=2.845
xmstep5 x5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xrstep5 x5 vstarve vss sky130_fd_pr__res_high_po_0p35 l=1.2
.ends quad_trim_skew

.subckt quad_trim_duty vstarve b0 b1 b2 b3 b4 b5 vdd vss
* The skew bank's steps with half its base device, so the duty trim reaches about twice as
* far. Bit 5's resistor is a little shorter than the skew bank's, which keeps the carry into
* bit 5 monotonic with the weaker base.
xmbase vstarve vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ always on, sets the slowest edge
xmstep0 x0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstep0 x0 vstarve vss sky130_fd_pr__res_high_po_0p35 l=54.31
xmstep1 x1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xrstep1 x1 vstarve vss sky130_fd_pr__res_high_po_0p35 l=27.365
xmstep2 x2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xrstep2 x2 vstarve vss sky130_fd_pr__res_high_po_0p35 l=13.555
xmstep3 x3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xrstep3 x3 vstarve vss sky130_fd_pr__res_high_po_0p35 l=6.475
xmstep4 x4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xrstep4 x4 vstarve vss sky130_fd_pr__res_high_po_0p35 l=2.845
xmstep5 x5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xrstep5 x5 vstarve vss sky130_fd_pr__res_high_po_0p35 l=1.15
.ends quad_trim_duty
