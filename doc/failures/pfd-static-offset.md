# pfd: static phase offset with the pump as load

The pfdcp bench (pfd, cp, lf and bias at lock, with the oscillator's vctrl pin), run on the first-cut pfd, showed that a locked loop would sit with fb well behind ref. With equal edges at ref and fb and vctrl at vdd/2, the pump left a net current of -1.23 uA at tt, -1.15 uA at ss and -1.57 uA at ff, and the skew that brings the net charge per cycle to zero was +19.5, +25.7 and +18.7 ps. The pfd bench had loaded each output with 10 fF and the cp bench drove the pump with pulse sources, so neither bench could show this.

The edges were not the main cause. dn did reach its switch about 10 ps before upb, but a delay moves both edges of a pulse and leaves its charge unchanged. At equal widths the dn side draws about 8 fC more from vctrl per cycle than the up side delivers. We read this as charge from the switching itself: as the steering switches toggle, the source nodes src_up and src_dn, which carry a few hundred femtofarads of source junction and overlap by estimate, move by 0.1 to 0.14 V, and the two sides return different shares of that charge to vctrl. Sizing the output drivers for their loads did not help. A larger upb driver loaded the stage before it and ended up earlier, which made the offset worse.

We now take the up half's reset through 1.5 um of res_high_po, so the up pulse ends about 30 ps after the dn pulse (pfd bench, every corner) and its extra charge cancels the pump's. A gate delay was tried first (a weak pull-down on a separate up reset driver). It tracked the pump poorly, leaving -8.2 ps at ss and +3.5 ps at ff for a setting that gave -1.5 ps at tt (pfdcp runs while designing, before the bench's step control was tightened), because a weak transistor slows far more at ss than the pump's charge grows. The poly resistor's delay stays within 1 fC of the pump's charge at every corner.

| corner | offset before (ps) | offset after (ps) | net current before (uA) | net current after (uA) | shortest pulse (ps) |
|---|---|---|---|---|---|
| tt | +19.5 | -1.3 | -1.23 | +0.03 | 157 |
| ss | +25.7 | +2.5 | -1.15 | -0.10 | 221 |
| ff | +18.7 | -0.5 | -1.57 | +0.01 | 113 |

The offsets are the pfdcp bench's `offset_ps` at vctrl = vdd/2, the net currents its `net_mid_ua`, and the shortest pulses the pfd bench's `shortest_ps` with the pump as load. The slip flags are unchanged at every corner.

The repair raised the ripple. With the first-cut pfd the early up current and the later surplus of dn charge sat close together in time and nearly cancelled at the reference frequency (12, 4 and 25 uV at vdd/2 at tt, ss and ff). Now the surplus of dn charge comes first and the extra up charge at the end of the pulse, which leaves 84, 105 and 67 uV. The worst spur over the three lock points went from -90.4 to -85.1 dBc at tt, -91.0 to -82.1 dBc at ss and -91.0 to -86.2 dBc at ff, well inside the specification's -40 dBc.

The charge per cycle has to be read to about 0.1 fC, and with ngspice's default step control (trtol 7) it jumped by up to 1.4 fC between runs 0.5 ps apart (ff, scratch runs). The pfdcp bench therefore runs with trtol 1.
