# Varactor gain fell at the top of the vctrl window

With the varactors' source, drain and n-well all on vctrl, the oscillator bench at tt showed a gain of 89 MHz/V near 0.8 V that fell to 22 MHz/V at 1.3 V, whatever the ladder taps were. At the top of the window the gate sits about 0.6 V below the channel and the tank swing drives it into inversion for part of each cycle, so the capacitance rises again and cancels the accumulation slope of the other taps.

The source and drain were moved to vss and the n-well alone kept on vctrl. The gate then never inverts, and the gain at tt stays between 60 and 100 MHz/V over the whole window.
