* proquad loop, second step: transistor pfd, ideal pump, kit filter, fitted oscillator and dividers
.include osc_div.sp
.include ../../spice/lf.sp
.include ../../spice/pfd.sp

.param fref=156.25e6 icp=200e-6 step=0.25e-9
.param tref={1/fref} tfirst=2e-9
.param phase_start={32 - 5e9*(tfirst + 25e-12 + step) + 32*floor(5e9*(tfirst + 25e-12 + step)/32)}

vsupply vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {tfirst} 50p 50p {tref/2 - 50p} {tref})
rref refsrc ref 100

xpfd ref fb up upb dn dnb phase_slip vdd 0 pfd
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
cslip phase_slip 0 5f

* PUMP
bpump 0 vctrl i = icp*(v(up) - v(dn))/{vdd}

xlf vctrl 0 lf
xosc vctrl fb 0 osc_div fcentre=5e9 f0=5.01e9 kv1=90e6 kv2=0 vmid={vdd/2} phase0={phase_start} vhigh={vdd}
cfb fb 0 15f

.ic v(vctrl)={vdd/2} v(xlf.nz)={vdd/2} v(xosc.dev)=0
.options method=trap
.tran 5p 1.5u 0 25p
.meas tran phase_error trig v(ref) val={vdd/2} rise=230 targ v(fb) val={vdd/2} rise=230
.meas tran phase_error_ps param='abs(phase_error)*1e12'
.meas tran vctrl_end avg v(vctrl) from=1.4u to=1.45u
.end
