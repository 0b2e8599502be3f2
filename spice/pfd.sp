.subckt pfd ref fb up upb dn dnb phase_slip vdd vss

* INPUT BUFFERS
* The feedback takes a copy of the reference buffer so that both paths have the same delay.
xref1 ref ref_n vdd vss pfd_inv wn=0.65 wp=1.3 l=0.15 ; about 3 fF on the reference line
xref2 ref_n ref_buf vdd vss pfd_inv wn=0.65 wp=1.3 l=0.15
xref3 ref_buf ref_bar vdd vss pfd_inv wn=0.65 wp=1.3 l=0.15
xfb1 fb fb_n vdd vss pfd_inv wn=0.65 wp=1.3 l=0.15
xfb2 fb_n fb_buf vdd vss pfd_inv wn=0.65 wp=1.3 l=0.15
xfb3 fb_buf fb_bar vdd vss pfd_inv wn=0.65 wp=1.3 l=0.15

* UP STATE
* The core fires on the falling edge of ref_bar, that is on the rising edge of ref.
xup1 ref_bar up_bar up_arm vdd vss pfd_nand2
xup2 up_arm up_hold up_set vdd vss pfd_nand2
xup3 up_set reset_up_bar up_hold vdd vss pfd_nand2
xup4 up_arm up_set reset_up_bar up_bar vdd vss pfd_nand3

* DOWN STATE
xdn1 fb_bar dn_bar dn_arm vdd vss pfd_nand2
xdn2 dn_arm dn_hold dn_set vdd vss pfd_nand2
xdn3 dn_set reset_bar dn_hold vdd vss pfd_nand2
xdn4 dn_arm dn_set reset_bar dn_bar vdd vss pfd_nand3

* RESET
* Two inverters hold the reset back so that the shortest up or dn pulse, with the
* pump as load, is about 157 ps at tt (113 ps at ff, 221 ps at ss) and full swing,
* which keeps the pump out of its dead zone. The arm inputs, the last to arrive, sit
* side by side at the foot of the stack so that both sides see nearly the same delay.
* The up half takes its reset through a short poly resistor, so up ends about 30 ps
* after dn. The pump moves more charge through its dn switch than its up switch as
* they toggle, and the longer up pulse cancels that, so the static phase offset at
* vdd/2 stays within 3 ps at every corner. A resistor tracks the pump better than a
* gate delay.
xreset up_set dn_set up_arm dn_arm reset_early vdd vss pfd_nand4
xdelay1 reset_early reset_mid vdd vss pfd_inv wn=0.65 wp=1.6 l=0.15 ; sets the pulse width, 50 ps
xdelay2 reset_mid reset_bar vdd vss pfd_inv wn=1.5 wp=3.5 l=0.15 ; drives four gates over both halves
cw_reset reset_bar vss 2f ; runs across both halves
xrreset reset_bar reset_up_bar vss sky130_fd_pr__res_high_po_0p35 l=1.5 ; sets the up pulse's extra width

* UP DRIVERS
xupa up_bar up_a vdd vss pfd_inv wn=1.0 wp=2.5 l=0.15 ; must pass a 110 ps pulse
xupb up_a up_mid vdd vss pfd_inv wn=1.0 wp=2.5 l=0.15
xupc up_mid up vdd vss pfd_inv wn=1.5 wp=3.5 l=0.15 ; pfet switch gate, 11 fF off, 18 fF on
xupt up_a up_pass vdd vss pfd_pass ; matches the delay of xupb
xupd up_pass upb vdd vss pfd_inv wn=1.5 wp=3.5 l=0.15 ; pfet switch gate, 11 fF off, 18 fF on
xupx1 up_mid up_pass vdd vss pfd_inv wn=0.42 wp=0.42 l=0.3 ; weak pair aligns up and upb, never holds a pulse
xupx2 up_pass up_mid vdd vss pfd_inv wn=0.42 wp=0.42 l=0.3
cw_up up vss 2f ; route to the pump
cw_upb upb vss 2f

* DOWN DRIVERS
xdna dn_bar dn_a vdd vss pfd_inv wn=1.0 wp=2.5 l=0.15 ; must pass a 110 ps pulse
xdnb dn_a dn_mid vdd vss pfd_inv wn=1.0 wp=2.5 l=0.15
xdnc dn_mid dn vdd vss pfd_inv wn=1.5 wp=3.5 l=0.15 ; nfet switch gate, 7 fF off, 11 fF on
xdnt dn_a dn_pass vdd vss pfd_pass ; matches the delay of xdnb
xdnd dn_pass dnb vdd vss pfd_inv wn=1.5 wp=3.5 l=0.15 ; nfet switch gate, 7 fF off, 11 fF on
xdnx1 dn_mid dn_pass vdd vss pfd_inv wn=0.42 wp=0.42 l=0.3 ; weak pair aligns dn and dnb, never holds a pulse
xdnx2 dn_pass dn_mid vdd vss pfd_inv wn=0.42 wp=0.42 l=0.3
cw_dn dn vss 2f ; route to the pump
cw_dnb dnb vss 2f

* SAMPLE CLOCKS
* Six stages with 0.5 um channels put the sampling edge 1.2 ns after ref at tt
* (0.85 ns at ff, 1.6 ns at ss). It must land after the longest reset pulse and
* before the pulse of a 1.5 ns error ends.
xref_dly1 ref_buf ref_dly1 vdd vss pfd_inv wn=0.42 wp=1.0 l=0.5 ; about 170 ps a stage
xref_dly2 ref_dly1 ref_dly2 vdd vss pfd_inv wn=0.42 wp=1.0 l=0.5
xref_dly3 ref_dly2 ref_dly3 vdd vss pfd_inv wn=0.42 wp=1.0 l=0.5
xref_dly4 ref_dly3 ref_dly4 vdd vss pfd_inv wn=0.42 wp=1.0 l=0.5
xref_dly5 ref_dly4 ref_dly5 vdd vss pfd_inv wn=0.42 wp=1.0 l=0.5
xref_dly6 ref_dly5 ref_late vdd vss pfd_inv wn=0.42 wp=1.0 l=0.5
xfb_dly1 fb_buf fb_dly1 vdd vss pfd_inv wn=0.42 wp=1.0 l=0.5 ; copy of the ref chain
xfb_dly2 fb_dly1 fb_dly2 vdd vss pfd_inv wn=0.42 wp=1.0 l=0.5
xfb_dly3 fb_dly2 fb_dly3 vdd vss pfd_inv wn=0.42 wp=1.0 l=0.5
xfb_dly4 fb_dly3 fb_dly4 vdd vss pfd_inv wn=0.42 wp=1.0 l=0.5
xfb_dly5 fb_dly4 fb_dly5 vdd vss pfd_inv wn=0.42 wp=1.0 l=0.5
xfb_dly6 fb_dly5 fb_late vdd vss pfd_inv wn=0.42 wp=1.0 l=0.5

* The output register clocks about 400 ps after the samples, well clear of their clock-to-output delay.
* The spare stage on fb_late matches the load that this chain puts on ref_late.
xref_dly7 ref_late ref_dly7 vdd vss pfd_inv wn=0.42 wp=1.0 l=0.7 ; about 200 ps a stage
xref_dly8 ref_dly7 ref_last vdd vss pfd_inv wn=0.42 wp=1.0 l=0.7
xfb_dly7 fb_late fb_spare vdd vss pfd_inv wn=0.42 wp=1.0 l=0.7

* LOCK SAMPLER
xsample_up up ref_late up_late vdd vss pfd_dff
xsample_dn dn fb_late dn_late vdd vss pfd_dff
xslip_or up_late dn_late slip_n vdd vss pfd_nor2
xslip_inv slip_n slip vdd vss pfd_inv wn=0.42 wp=0.84 l=0.15 ; one flip-flop input
xslip_reg slip ref_last phase_slip vdd vss pfd_dff
cw_slip phase_slip vss 2f ; route to the logic

.ends pfd


.subckt pfd_inv a y vdd vss wn=0.65 wp=1.3 l=0.15
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_inv


* Always-on transmission gate, sized to the delay of one 1.0/2.5 um inverter
.subckt pfd_pass a y vdd vss
xmn a vdd y vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp a vss y vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
.ends pfd_pass


* Series nfets at 1.0 um pull down about as hard as the 0.65 um inverter
.subckt pfd_nand2 a b y vdd vss
xmn1 y a mid vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_nand2


* Drives the output chain and the reset gate, so it is twice the NAND2
.subckt pfd_nand3 a b c y vdd vss
xmn1 y a mid1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 mid2 c vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_nand3


* Only the falling output starts the reset, so the pfets are small
.subckt pfd_nand4 a b c d y vdd vss
xmn1 y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xmn2 mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xmn3 mid2 c mid3 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xmn4 mid3 d vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmp4 y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends pfd_nand4


* Minimum size, it drives one inverter
.subckt pfd_nor2 a b y vdd vss
xmn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp1 y a mid vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_nor2


* Static master-slave flip-flop, rising edge. Static because its output must hold a whole reference cycle.
.subckt pfd_dff d ck q vdd vss
xck1 ck ck_n vdd vss pfd_inv wn=0.42 wp=0.84 l=0.15 ; squares up the slow delayed clock
xck2 ck_n ck_p vdd vss pfd_inv wn=0.42 wp=0.84 l=0.15

* MASTER
xmaster_in d ck_n ck_p master vdd vss pfd_dff_gate
xmaster_inv master master_n vdd vss pfd_inv wn=0.42 wp=0.84 l=0.15
xmaster_fb master_n master_back vdd vss pfd_inv wn=0.42 wp=0.42 l=0.15 ; clocked feedback, no contention
xmaster_hold master_back ck_p ck_n master vdd vss pfd_dff_gate

* SLAVE
xslave_in master_n ck_p ck_n slave vdd vss pfd_dff_gate
xslave_inv slave slave_n vdd vss pfd_inv wn=0.42 wp=0.84 l=0.15
xslave_fb slave_n slave_back vdd vss pfd_inv wn=0.42 wp=0.42 l=0.15
xslave_hold slave_back ck_n ck_p slave vdd vss pfd_dff_gate
xout slave q vdd vss pfd_inv wn=0.65 wp=1.3 l=0.15 ; 5 fF logic input and route
.ends pfd_dff


* Transmission gate, on while gate_n is high
.subckt pfd_dff_gate a gate_n gate_p y vdd vss
xmn a gate_n y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp a gate_p y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pfd_dff_gate
