cp testbench: pump currents, filter resistor, preset, window flags, lock-point pulses

.include ../spice/bias.sp
.include ../spice/cp.sp
.include ../spice/lf.sp
.include ../spice/vco.sp
.include ../spice/coil.sp

* SUPPLIES
vdd_cp vdd_cp 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
vdd_vco vdd_vco 0 {vdd}

* BIAS
iref vdd_ref iref 20u
rref vdd_ref iref 10meg
ven en_src 0 {vdd}
ren en_src en 1k
xbias iref en ib_cp ib_vco ib_buf ib_quad ib_div ib_mon vdd_bias 0 bias
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_quad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_mon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PFD OUTPUTS
* Static levels come from the first pulse value and are set by alter before each operating point.
vup up_src 0 pulse(0 0 20n 50p 50p 100p 6.4n)
vupb upb_src 0 pulse({vdd} {vdd} 20n 50p 50p 100p 6.4n)
vdn dn_src 0 pulse(0 0 20n 50p 50p 100p 6.4n)
vdnb dnb_src 0 pulse({vdd} {vdd} 20n 50p 50p 100p 6.4n)
rup up_src up 100
rupb upb_src upb 100
rdn dn_src dn 100
rdnb dnb_src dnb 100
vpreset preset_src 0 pwl(0 0 1u 0)
rpreset preset_src preset 1k

* PUMP AND FILTER
vmeter_bias ib_cp ib_cp_pin 0
xcp up upb dn dnb cp_out preset vc_low vc_high ib_cp_pin vdd_cp 0 cp
vmeter cp_out vctrl 0
xlf vctrl 0 lf
cflag_low vc_low 0 5f  $ logic input
cflag_high vc_high 0 5f

* OSCILLATOR PIN
* The oscillator is held off, so its tank sets no time step, while its varactor gates keep their ladder bias.
vvco_off vco_off_src 0 0
rvco_en vco_off_src vco_en 1k
rvco_band0 vco_off_src vco_band0 1k
rvco_band1 vco_off_src vco_band1 1k
rvco_band2 vco_off_src vco_band2 1k
rvco_band3 vco_off_src vco_band3 1k
xvco tankp tankn ct vctrl vco_band0 vco_band1 vco_band2 vco_band3 vco_en ib_vco vdd_vco 0 vco
xcoil tankp tankn ct 0 coil

* VCTRL HOLD
* srun holds vctrl for the operating points. sstart holds it for the first 5 ns of a transient, and eshift moves that start level.
vhold hold_src 0 dc {vdd/2}
eshift hold hold_src vdd_cp 0 0
srun vctrl hold run_ctl 0 hold_switch
sstart vctrl hold start_ctl 0 hold_switch
vrun run_ctl 0 dc 1
vstart start_ctl 0 pwl(0 1 5n 1 5.1n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* FILTER RESISTOR
* R1 is read as the real part of the filter's admittance at 100 MHz. C2 adds only an imaginary part there, and C1 is a short.
vac ac_in 0 dc 0 ac 1
xlf_ac ac_in 0 lf

.control
set num_threads=1

* R1
ac lin 1 100meg 100meg
let r1_kohm = 1/real(-i(vac))/1000
print r1_kohm
set r1_text = "$&r1_kohm"

op
let vdd_value = v(vdd_cp)
set vdd_text = "$&vdd_value"

* HELD CURRENTS AT VDD/2
let level = $vdd_text/2
alter vhold dc = level
alter @vup[pulse] = [ $vdd_text $vdd_text 20n 50p 50p 100p 6.4n ]
alter @vupb[pulse] = [ 0 0 20n 50p 50p 100p 6.4n ]
op
let current = i(vmeter)
set up_mid = "$&current"
alter @vup[pulse] = [ 0 0 20n 50p 50p 100p 6.4n ]
alter @vupb[pulse] = [ $vdd_text $vdd_text 20n 50p 50p 100p 6.4n ]
alter @vdn[pulse] = [ $vdd_text $vdd_text 20n 50p 50p 100p 6.4n ]
alter @vdnb[pulse] = [ 0 0 20n 50p 50p 100p 6.4n ]
op
let current = -i(vmeter)
set dn_mid = "$&current"

* HELD CURRENTS AT 0.40 V
alter vhold dc = 0.40
op
let current = -i(vmeter)
set dn_low = "$&current"
alter @vup[pulse] = [ $vdd_text $vdd_text 20n 50p 50p 100p 6.4n ]
alter @vupb[pulse] = [ 0 0 20n 50p 50p 100p 6.4n ]
alter @vdn[pulse] = [ 0 0 20n 50p 50p 100p 6.4n ]
alter @vdnb[pulse] = [ $vdd_text $vdd_text 20n 50p 50p 100p 6.4n ]
op
let current = i(vmeter)
set up_low = "$&current"

* HELD CURRENTS AT VDD - 0.45 V
let level = $vdd_text - 0.45
alter vhold dc = level
op
let current = i(vmeter)
set up_high = "$&current"
alter @vup[pulse] = [ 0 0 20n 50p 50p 100p 6.4n ]
alter @vupb[pulse] = [ $vdd_text $vdd_text 20n 50p 50p 100p 6.4n ]
alter @vdn[pulse] = [ $vdd_text $vdd_text 20n 50p 50p 100p 6.4n ]
alter @vdnb[pulse] = [ 0 0 20n 50p 50p 100p 6.4n ]
op
let current = -i(vmeter)
set dn_high = "$&current"

* IDLE: DUMP TRACKING, FLAGS AND SUPPLY
alter @vdn[pulse] = [ 0 0 20n 50p 50p 100p 6.4n ]
alter @vdnb[pulse] = [ $vdd_text $vdd_text 20n 50p 50p 100p 6.4n ]
op
let error = abs(v(xcp.dump) - v(vctrl))
set dump_high = "$&error"
alter vhold dc = 0.40
op
let error = abs(v(xcp.dump) - v(vctrl))
set dump_low = "$&error"
let level = $vdd_text/2
alter vhold dc = level
op
let error = abs(v(xcp.dump) - v(vctrl))
set dump_mid = "$&error"
let current = -i(vdd_cp)
set cp_supply = "$&current"
let current = -i(vdd_bias)
set bias_supply = "$&current"
let current = i(vmeter_bias)
set ib_cp = "$&current"
alter ven dc=0
op
let current = i(vmeter_bias)
set ib_cp_off = "$&current"
let current = -i(vdd_bias)
set bias_off_supply = "$&current"
alter ven dc = $vdd_text
alter vhold dc = 0.35
op
let flag = v(vc_low)
set flag_low_350 = "$&flag"
alter vhold dc = 0.45
op
let flag = v(vc_low)
set flag_low_450 = "$&flag"
let level = $vdd_text - 0.50
alter vhold dc = level
op
let flag = v(vc_high)
set flag_high_500 = "$&flag"
let level = $vdd_text - 0.40
alter vhold dc = level
op
let flag = v(vc_high)
set flag_high_400 = "$&flag"

let icp_up_ua = $up_mid*1e6
let icp_dn_ua = $dn_mid*1e6
let icp_up_low_ua = $up_low*1e6
let icp_dn_low_ua = $dn_low*1e6
let icp_up_high_ua = $up_high*1e6
let icp_dn_high_ua = $dn_high*1e6
let mismatch_mid = 200*abs($up_mid - $dn_mid)/($up_mid + $dn_mid)
let mismatch_low = 200*abs($up_low - $dn_low)/($up_low + $dn_low)
let mismatch_high = 200*abs($up_high - $dn_high)/($up_high + $dn_high)
let mismatch_pct = max(max(mismatch_mid, mismatch_low), mismatch_high)
let icp_r1_v = ($up_mid + $dn_mid)/2*$r1_text*1000
let dump_error_mv = 1000*max(max($dump_mid, $dump_low), $dump_high)
let vc_low_at_350mv = $flag_low_350 gt $vdd_text/2
let vc_low_at_450mv = $flag_low_450 gt $vdd_text/2
let vc_high_at_vdd_minus_500mv = $flag_high_500 gt $vdd_text/2
let vc_high_at_vdd_minus_400mv = $flag_high_400 gt $vdd_text/2
let cp_supply_ua = $cp_supply*1e6
let bias_supply_ua = $bias_supply*1e6
let ib_cp_ua = $ib_cp*1e6
let ib_cp_off_ua = $ib_cp_off*1e6
let bias_off_supply_ua = $bias_off_supply*1e6
print icp_up_ua icp_dn_ua mismatch_pct icp_r1_v
print icp_up_low_ua icp_dn_low_ua icp_up_high_ua icp_dn_high_ua
print vc_low_at_350mv vc_low_at_450mv vc_high_at_vdd_minus_500mv vc_high_at_vdd_minus_400mv
print dump_error_mv cp_supply_ua bias_supply_ua
print ib_cp_ua ib_cp_off_ua bias_off_supply_ua

* LOCK-POINT PULSES
* Both outputs pulse 150 ps at half height each reference cycle. vctrl starts at vdd/2 and runs free into the filter after 5 ns.
alter vhold dc = $vdd_text/2
alter vrun dc=0
alter @vup[pulse] = [ 0 $vdd_text 20n 50p 50p 100p 6.4n ]
alter @vupb[pulse] = [ $vdd_text 0 20n 50p 50p 100p 6.4n ]
alter @vdn[pulse] = [ 0 $vdd_text 20n 50p 50p 100p 6.4n ]
alter @vdnb[pulse] = [ $vdd_text 0 20n 50p 50p 100p 6.4n ]
tran 10p 212.1n 0 32p
meas tran pump avg i(vmeter) from=84n to=212n
meas tran pump_vctrl_v find v(vctrl) at=84n
let pump_ua = pump*1e6
print pump_ua

* PRESET
* vctrl and the filter start at 0 V, and preset is asserted at 5 ns for 1 us.
alter @vup[pulse] = [ 0 0 20n 50p 50p 100p 6.4n ]
alter @vupb[pulse] = [ $vdd_text $vdd_text 20n 50p 50p 100p 6.4n ]
alter @vdn[pulse] = [ 0 0 20n 50p 50p 100p 6.4n ]
alter @vdnb[pulse] = [ $vdd_text $vdd_text 20n 50p 50p 100p 6.4n ]
alter eshift gain=-0.5
alter @vpreset[pwl] = [ 0 0 5n 0 5.05n $vdd_text 1.1u $vdd_text ]
tran 1n 1.005u 0 2n
meas tran preset_v find v(vctrl) at=1.005u
meas tran preset_c1_v find v(xlf.nz) at=1.005u
rusage time
.endc
.end
