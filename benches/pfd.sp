pfd: reset pulse, lock sampler and supply current

.include ../spice/bias.sp
.include ../spice/pfd.sp
.include ../spice/cp.sp
.include ../spice/lf.sp

.param period=6.4n
.param offset=10p

* SUPPLY
vsup vdd_pfd 0 {vdd}

* CLOCKS
* fb leads ref when offset is negative, so both start 4 ns in.
vref ref_source 0 pulse(0 {vdd} 4n 50p 50p {period/2-50p} {period})
rref ref_source ref 100
vfb fb_source 0 pulse(0 {vdd} {4n+offset} 50p 50p {period/2-50p} {period})
rfb fb_source fb 100

* DEVICE UNDER TEST
xdut ref fb up upb dn dnb phase_slip vdd_pfd 0 pfd

* LOADS
* The pump itself, with its bias and filter, loads up, upb, dn and dnb, and the lock logic input loads phase_slip.
vsup_pump vdd_pump 0 {vdd}
iref vdd_pump iref 20u
rref_bias vdd_pump iref 10meg
ven en_src 0 {vdd}
ren en_src en 1k
xbias iref en ib_cp ib_vco ib_buf ib_quad ib_div ib_mon vdd_pump 0 bias
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_quad ib_quad ib_quad 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_div ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_mon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vpreset preset_src 0 0
rpreset preset_src preset 1k
xcp up upb dn dnb vctrl preset vc_low vc_high ib_cp vdd_pump 0 cp
xlf vctrl 0 lf
cflag_low vc_low 0 5f
cflag_high vc_high 0 5f
cslip phase_slip 0 5f
.ic v(vctrl)={vdd/2} v(xlf.nz)={vdd/2}

.control
set num_threads=1
set names = ( lock late_1p5 early_1p5 late_3 early_3 )
let case = 0

* FIVE CASES
* The output register updates 1.5 ns (ff) to 2.6 ns (ss) after each ref edge, so the
* flag is read from 2.8 ns after the last but one edge to 1.4 ns after the last. Every
* plot is dropped after its case so that a failed measure can never reuse an earlier value.
foreach shift 10p 1.5n -1.5n 3n -3n
  setplot const
  let case = case + 1
  set name = $names[$&case]
  alterparam offset=$shift
  reset
  tran 10p 32.4n 0 20p
  let half = v(vdd_pfd)[0]/2

  meas tran slip_low min v(phase_slip) from=26n to=31n
  meas tran slip_high max v(phase_slip) from=26n to=31n
  if slip_low > half
    let flag = 1
  else
    if slip_high < half
      let flag = 0
    else
      let flag = 0.5
    end
  end
  echo "flag_$name = $&flag"

  if case eq 1
    meas tran up_width trig v(up) val=$&half rise=1 td=26n targ v(up) val=$&half fall=1 td=26n
    meas tran dn_width trig v(dn) val=$&half rise=1 td=26n targ v(dn) val=$&half fall=1 td=26n
    meas tran supply_avg avg i(vsup) from=16.8n to=29.6n
    let reset_ps = (up_width + dn_width)/2*1e12
    let shortest_ps = min(up_width, dn_width)*1e12
    let supply_ua = -supply_avg*1e6
    echo "reset_ps = $&reset_ps"
    echo "shortest_ps = $&shortest_ps"
    echo "supply_ua = $&supply_ua"
  end
  destroy all
end
rusage time
.endc

.end
