Feedback divider: div2 into tspc8 at 2.5 GHz
.include ../spice/div2.sp
.include ../spice/tspc8.sp

.param fin=2.5e9 swing=0.45
.option method=trap

* SUPPLIES
vdiv vdd_div 0 {vdd}
vtspc vdd_tspc 0 {vdd}
vbias vdd_bias 0 {vdd}

* CLOCK
* CML levels (high at vdd, 0.45 V swing) from a sine behind 50 ohm
vclkp clkp 0 sin({vdd-swing/2} {swing/2} {fin} 0 0 0)
vclkn clkn 0 sin({vdd-swing/2} {swing/2} {fin} 0 0 180)
rclkp clkp inp 50
rclkn clkn inn 50

* BIAS
ibias vdd_bias ibias 20u
rbias vdd_bias ibias 10meg

* DIVIDERS
xdiv inp inn out ibias vdd_div 0 div2
xtspc out fb vdd_tspc 0 tspc8
cfb fb 0 10f ; PFD input and route

* START STATE
* div2 high (mp = sp = vdd) and tspc8 at q3 q2 q1 = 110, with a and b of
* every stage set to match its clock level at t = 0, so no stage flips on
* release. The first fb rise then comes from the 12th rising crossing of
* inp - inn after t = 0 and lands after the 4 ns settling time.
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.45} v(xdiv.sp)={vdd} v(xdiv.sn)={vdd-0.45}
.ic v(xtspc.q1)=0 v(xtspc.xstage1.a)=0 v(xtspc.xstage1.b)={vdd}
.ic v(xtspc.q2)={vdd} v(xtspc.xstage2.a)={vdd} v(xtspc.xstage2.b)=0
.ic v(xtspc.q3)={vdd} v(xtspc.xstage3.a)=0 v(xtspc.xstage3.b)={vdd}

.control
set num_threads=1
tran 2p 26n 0 2p

let vhalf = v(vdd_div)[0] / 2
let vin = v(inp) - v(inn)
let vslave = v(xdiv.sp) - v(xdiv.sn)

* DIVISION RATIO
meas tran tin1 when vin=0 rise=11 > /dev/null
meas tran tin2 when vin=0 rise=61 > /dev/null
let period_in = (tin2 - tin1) / 50
meas tran tfb1 when v(fb)=$&vhalf rise=1 td=4n > /dev/null
meas tran tfb4 when v(fb)=$&vhalf rise=4 td=4n > /dev/null
let ratio = (tfb4 - tfb1) / 3 / period_in
print ratio

* DELAY
* Walk back from the second fb rise through each stage clock. At each stage
* the edge that caused the later one is the only edge of that clock in the
* preceding clock period, so it is searched from one period before.
meas tran tfb when v(fb)=$&vhalf rise=2 td=4n > /dev/null
let from = tfb - 8 * period_in
meas tran tc3 when v(xtspc.c3)=$&vhalf rise=1 td=$&from > /dev/null
let from = tc3 - 4 * period_in
meas tran tc2 when v(xtspc.c2)=$&vhalf rise=1 td=$&from > /dev/null
let from = tc2 - 2 * period_in
meas tran tout when v(out)=$&vhalf rise=1 td=$&from > /dev/null
let from = tout - 2 * period_in
meas tran tslave when vslave=0 rise=1 td=$&from > /dev/null
let from = tslave - period_in
meas tran tedge when vin=0 rise=1 td=$&from > /dev/null
let delay_ps = (tfb - tedge) * 1e12
print delay_ps

* SUPPLY CURRENT
meas tran idiv avg i(vdiv) from=$&tfb1 to=$&tfb4 > /dev/null
meas tran itspc avg i(vtspc) from=$&tfb1 to=$&tfb4 > /dev/null
let div2_ua = -idiv * 1e6
let tspc8_ua = -itspc * 1e6
print div2_ua tspc8_ua

* FB FROM THE FASTEST OSCILLATOR
* 3.0 GHz at div2's input is 6.0 GHz at the oscillator, above the highest band at every
* corner (5.40, 5.10 and 5.75 GHz at tt, ss and ff in the vco bench), so fb is checked
* at a faster input than the oscillator can give. The start state and the fb window are
* those of the first run. 100 points an input cycle is enough to count edges.
let vcm = v(vdd_div)[0] - 0.225
set common = "$&vcm"
alter @vclkp[sin] = [ $common 0.225 3e9 0 0 0 ]
alter @vclkn[sin] = [ $common 0.225 3e9 0 0 180 ]
tran 3.3p 26n 0 3.3p
let vhalf = v(vdd_div)[0] / 2
let vin = v(inp) - v(inn)
meas tran tin1 when vin=0 rise=11 > /dev/null
meas tran tin2 when vin=0 rise=71 > /dev/null
let period_fast = (tin2 - tin1) / 60
meas tran tfb1 when v(fb)=$&vhalf rise=1 td=4n > /dev/null
meas tran tfb4 when v(fb)=$&vhalf rise=4 td=4n > /dev/null
let fast_input_ghz = 1e-9 / period_fast
let fb_ratio_fast = (tfb4 - tfb1) / 3 / period_fast
print fast_input_ghz fb_ratio_fast
destroy $curplot

* INPUT HELD
* With the clock stopped, neither out nor fb may toggle on its own. The inputs are held
* first at the common mode on both sides, where a CML latch pair is closest to running
* free, then at a CML high on inp. Rising crossings are counted on vectors from 2 ns to
* 12 ns, at 5 ps a point, fine enough for any ring of these latches.
set idle_out = 0
set idle_fb = 0
set held = 0
while $held lt 2
  if $held eq 0
    alter @vclkp[sin] = [ $common 0 3e9 0 0 0 ]
    alter @vclkn[sin] = [ $common 0 3e9 0 0 0 ]
  else
    let vtop = $common + 0.225
    let vbottom = $common - 0.225
    alter @vclkp[sin] = [ $&vtop 0 3e9 0 0 0 ]
    alter @vclkn[sin] = [ $&vbottom 0 3e9 0 0 0 ]
  end
  tran 5p 12n 0 5p
  let vhalf = v(vdd_div)[0] / 2
  let n = length(time)
  let t = time[1,n-1]
  let late = t ge 2e-9
  let high = v(out) gt vhalf
  let edges_out = mean(high[1,n-1] * (1 - high[0,n-2]) * late) * (n - 1) + $idle_out
  let high = v(fb) gt vhalf
  let edges_fb = mean(high[1,n-1] * (1 - high[0,n-2]) * late) * (n - 1) + $idle_fb
  set idle_out = "$&edges_out"
  set idle_fb = "$&edges_fb"
  let next = $held + 1
  set held = "$&next"
  destroy $curplot
end
let idle_out_edges = $idle_out
let idle_fb_edges = $idle_fb
print idle_out_edges idle_fb_edges

* HIGHEST INPUT FREQUENCY
* Step the clock up by 0.5 GHz until div2 stops dividing. A frequency passes
* when out rises exactly once per two input periods in each of two windows
* of 4 output periods. The windows start half an output period before an
* output edge, so no edge sits on a window boundary. Edges are counted on
* vectors, so a stuck output fails the test instead of a measurement. Loop
* state is kept in shell variables because every tran opens a new plot.
set fmax = 2.5
set freq = 3e9
set going = 1
while $going eq 1
  alter @vclkp[sin] = [ $common 0.225 $freq 0 0 0 ]
  alter @vclkn[sin] = [ $common 0.225 $freq 0 0 180 ]
  let step = 1 / $freq / 200
  let stop = 2.1e-9 + 18 / $freq
  tran $&step $&stop 0 $&step
  let vhalf = v(vdd_div)[0] / 2
  let n = length(time)
  let high = v(out) gt vhalf
  let rising = high[1,n-1] * (1 - high[0,n-2])
  let t = time[1,n-1]
  let later = rising * (t ge 2e-9)
  let edge1 = vecmin(t + (1 - later)) - 1 / $freq
  let edge2 = edge1 + 8 / $freq
  let edge3 = edge2 + 8 / $freq
  let first = mean(rising * (t ge edge1) * (t lt edge2)) * (n - 1)
  let second = mean(rising * (t ge edge2) * (t lt edge3)) * (n - 1)
  let pass = (abs(first - 4) lt 0.5) and (abs(second - 4) lt 0.5)
  let next = $freq + 0.5e9
  let ghz = $freq / 1e9
  if pass
    set fmax = "$&ghz"
    set freq = "$&next"
  else
    set going = 0
  end
  if next gt 10.1e9
    set going = 0
  end
  destroy $curplot
end
let fmax_ghz = $fmax
print fmax_ghz
rusage time
.endc
.end
