# loop10: vctrl fell 0.33 V before the first reference edge

In the first whole-IP run at tt (scratch run of loop10, reference held low until the first fb edge), vctrl fell from 0.991 V to 0.38 V in 8 ns, and the oscillator ran at 4.956 GHz against the 4.997 GHz of the divider run at the same vctrl.

The operating point left the pfd with dn high, so the pump sank current from t = 0 until a reference edge reset it.

The run now starts the pfd idle through initial conditions on its two state nodes (up_bar and dn_bar at vdd), in the ten-cycle run and in the settling run alike.
