.subckt lf vctrl vss
* R1 15k. The kit's head resistance and width loss put 0.35 um res_high_po at about 1 kOhm per um of length.
xr1 vctrl nz vss sky130_fd_pr__res_high_po_0p35 l=14.1
* C1 39 pF
xc1 nz vss sky130_fd_pr__cap_mim_m3_1 w=139.6 l=139.6
* C2 1.6 pF
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
.ends lf
