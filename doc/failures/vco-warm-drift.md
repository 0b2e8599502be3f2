# vco: a band locked cold drifted toward the window's edge as the part warmed

The new warm bench searches the band at -40 C, then holds it at 27 and 125 C and finds the lock vctrl at each temperature for 5.0 GHz half a band spacing either side of the cold preset frequency. Run on the first cut's netlists before the change (benches/warm.py with the vco bench's own header and cells), at ff it kept band 13, which ran 42.9 MHz faster at 125 C than at -40 C at the cold lock vctrl, and the lower lock point ended 190 mV below the window. At tt (band 6, +15.7 MHz) and ss (band 1, +10.0 MHz) the worst lock point stayed 69 and 98 mV inside. The varactor ladder was all res_high_po, so its taps sat at fixed fractions of vdd while the varactors' C-V curve moved about 0.2 V along vctrl over the range at tt.

The ladder's lower half is now res_iso_pw (p-well in deep n-well, tc1 3.5e-3/K) and its upper half res_xhigh_po, whose kit model has no temperature coefficient in ngspice. The taps rise 0.15, 0.25 and 0.11 V from -40 to 125 C at tt and about as much at ss and ff.

Two things were found on the way:
- res_xhigh_po's model takes its resistance from an expression, so the tc1 in its model card does nothing in ngspice. A ladder of res_high_po below and res_xhigh_po above moved the taps by only 23, 36 and 16 mV.
- With each deep n-well tied to vdd, the DC operating point of the oscillator chain failed every homotopy at tt, and each transient started from ngspice's transient operating point instead. The vco bench took 702 s of CPU at tt against 329 s before. Each deep n-well now sits at the upper end of its own p-well, and the operating point converges at once.

In `signoff sim signoff/proquad.toml warm` the held band now drifts as below at the cold lock vctrl, with the bands widened for the 2 % reach (see the design review's D9).

| corner | band | drift, -40 to 125 C | worst lock point inside the window |
|---|---|---|---|
| tt | 6 | +2.3 MHz | 181 mV |
| ss | 2 | -6.8 MHz | 78 mV (upper end at 125 C) |
| ff | 12 | +14.6 MHz | 162 mV |

The margin takes 5.0 GHz half a band spacing either side of the band's cold preset frequency. The search decides on 256-cycle counts, each of which can be one count (19.5 MHz) off, so it can leave the lock point that much further out. With that count added either side the margin is 5, -82 and -33 mV at tt, ss and ff, which the bench prints as `warm.margin_counted_mv`.

At ff the drift is mostly between -40 and 27 C. A scratch run of vco, coil and vcobuf alone (band 15, 80 fF on each buffer output) read 32 MHz of drift, and 9 MHz with the coil's tc1 set to zero. Most of it comes from the tank's swing, which falls from 2.7 to 2.0 V as the coil's resistance rises, through the amplitude dependence of the varactors and the core. The taps do not follow that part.
