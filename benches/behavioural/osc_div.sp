.subckt osc_div vctrl fb vss params: fcentre=5e9 f0=5e9 kv1=90e6 kv2=0 vmid=0.9 phase0=0 vhigh=1.8 ratio=32

* OSCILLATOR
* Frequency curve fitted to the transistor oscillator on its band.
bfreq fosc vss v = f0 + kv1*(v(vctrl) - vmid) + kv2*(v(vctrl) - vmid)**2

* Only the deviation from fcentre is integrated, in oscillator cycles, so that
* the solver's relative tolerance acts on a small number. 1 nA per Hz into 1 nF.
bdev vss dev i = 1e-9*(v(fosc) - fcentre)
cdev dev vss 1n
rdev dev vss 1e15

* DIVIDERS
* fb rises when the total phase passes a multiple of the ratio. phase0 is the start
* phase alone. The dividers' delay (about 0.7 ns at tt, fitted by the loop bench for
* the loop model) is left out, because a constant delay only moves every fb edge,
* which the start phase places anyway, and costs 0.2 deg at the loop's crossover.
bfb fbint vss v = 0.5*vhigh*(1 + tanh(40*sin(6.283185307179586*(fcentre*time + v(dev) + phase0)/ratio)))
rfb fbint fb 100
.ends osc_div
