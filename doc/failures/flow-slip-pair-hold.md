# flow: hold repair on the slip flags broke setup at the slow corner

The slip flags cross from the reference domain (slip_pair) into lock_detect on ctl_clk. With the slow and fast corners loaded in one session, as the flow runs them, OpenSTA gave ctl_clk the slow corner's latency up to the divider in the fast corner's hold checks. The flow's hold repair at clock tree synthesis started from a miss of 1.95 ns on the crossing and put delay gates on slip_pair's outputs, three in series on the path into lock_detect's clean count. It still ended short, because part of the miss was never there. On the database it left, the same hold check read 0.91 ns short with both corners loaded and 0.06 ns short with the fast corner alone. The delay gates cost 3.8 ns at the slow corner, and the path into the clean count failed setup by 1.05 ns with the slow corner alone.

slip_pair is loaded only on the reference edge where ctl_clk falls, so no launch from it falls on a ctl_clk rising edge. We moved its hold check into the ctl_clk domain by one reference period with a multicycle hold exception in the SDC, from the two slip_pair registers alone. The setup check stays at one reference period. The flow then found no hold violation at clock tree synthesis and put no delay gates on the crossing. The bench's figures are taken with one corner loaded at a time for the same reason.
