* proquad behavioural loop: ideal pfd and pump, kit filter, fitted oscillator and dividers
.include osc_div.sp
.include ../../spice/lf.sp

.param fref=156.25e6 icp=200e-6 reset=150e-12 step=0.25e-9
.param tref={1/fref} tfirst=2e-9
* start phase that puts the first fb edge one step after the first ref edge
.param phase_start={32 - 5e9*(tfirst + 25e-12 + step) + 32*floor(5e9*(tfirst + 25e-12 + step)/32)}

vsupply vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {tfirst} 50p 50p {tref/2 - 50p} {tref})
rref refsrc ref 100
cref ref 0 5f

* PHASE-FREQUENCY DETECTOR
aref [ref fb] [refd fbd] adc
aup hi refd nul rst up upb dff
adn hi fbd nul rst dn dnb dff
aand [up dn] rstpre and_reset
ahi hi hold1
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model buf0 d_buffer(rise_delay=1e-12 fall_delay=1e-12)
.model dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and_reset d_and(rise_delay={reset} fall_delay=10e-12)
.model hold1 d_pullup
.model hold0 d_pulldown
adelay rstpre rst buf0
anul nul hold0

* PUMP
aout [up dn] [upv dnv] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
bpump 0 vctrl i = icp*(v(upv) - v(dnv))/{vdd}

xlf vctrl 0 lf
xosc vctrl fb 0 osc_div fcentre=5e9 f0=5.01e9 kv1=90e6 kv2=0 vmid={vdd/2} phase0={phase_start} vhigh={vdd}
cfb fb 0 5f

.ic v(vctrl)={vdd/2} v(xlf.nz)={vdd/2} v(xosc.dev)=0
.tran 5p 3u 0 20p uic
.meas tran phase_error trig v(ref) val={vdd/2} rise=460 targ v(fb) val={vdd/2} rise=460
.meas tran phase_error_ps param='abs(phase_error)*1e12'
.meas tran vctrl_end avg v(vctrl) from=2.8u to=2.9u
.end
