# pfd: lock sampler clocked 3 ns late

The first transient of the pfd at tt, with fb 1.5 ns late, never set the up sample. The six-stage delay that clocks the sampler gave 3.2 ns instead of about 1 ns, so the sample fell after the up pulse had ended and a 1.5 ns error went unflagged.

The stages were minimum-width inverters with 1.0 um channels. Our hand estimate put them near 150 ps each, but they measured 530 ps, because the gate load of a long-channel stage grows with L while its drive falls with L.

We cut the channels to 0.5 um, which scales the stage delay by about a quarter. The sampling flip-flop now clocks 1.2 ns after the ref edge at tt, 1.6 ns at ss and 0.85 ns at ff, and the bench flags both 1.5 ns cases at every corner.
