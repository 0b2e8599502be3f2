Registers
=========

The control logic has a small register block on an APB3-style port clocked by ``ctl_clk``
(the reference divided by two, 78.125 MHz). Each address holds one 16-bit register, so
``paddr`` is the register number and not a byte address. ``pready`` is always high, so every
transfer takes the usual two cycles, setup and access. Reads return the current value in the
access cycle, and writes take effect at its end. Unused bits read as zero and unused
addresses read as zero.

Out of reset, enable and automatic calibration are set, so the part starts on its own: bias
and oscillator, band search, preset release, lock, calibration, then run. Software only has
to poll ``status`` and can leave ``control`` alone.

Map
---

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 68

   * - address
     - name
     - access
     - contents
   * - 0x00
     - control
     - rw
     - bit 0 enable (reset 1), bit 1 automatic calibration after the first lock (reset 1),
       bit 8 start a calibration (write 1, reads 0), bit 9 relock (write 1, reads 0)
   * - 0x01
     - status
     - ro
     - bit 0 lock, bit 1 cal_done, bit 2 cal_fail, bit 3 calibration running, bits 6:4
       sequencer state, bits 11:8 band, bit 12 vc_low, bit 13 vc_high
   * - 0x02
     - saturation
     - ro
     - bits 3:0 skew trim at a limit for I, Q, Ib, Qb; bits 7:4 duty trim at a limit for I,
       Q, Ib, Qb
   * - 0x03
     - band
     - ro
     - bits 3:0 band in use, bits 15:6 fb count of its 1024-cycle search window, divided by 4
   * - 0x04
     - delay
     - ro
     - bits 6:0 monitor delay code found by the delay search (bit 6 is the coarse bit)
   * - 0x05 to 0x08
     - skew I, Q, Ib, Qb
     - ro
     - bits 5:0 skew trim code
   * - 0x09 to 0x0C
     - duty I, Q, Ib, Qb
     - ro
     - bits 5:0 duty trim code
   * - 0x0D
     - gain, bypassed
     - ro
     - signed change of the I-Q reading for a step of four delay codes with the amplifier
       bypassed, in 1/32 count
   * - 0x0E
     - gain, amplified
     - ro
     - the same step through the amplifier, in 1/32 count
   * - 0x0F
     - slow ring
     - ro
     - rising edges of ``mon_slow_div`` counted during the amplified gain readings
   * - 0x10
     - fast ring
     - ro
     - rising edges of ``mon_fast_div`` over the same time
   * - 0x11
     - ring time
     - ro
     - logic cycles over which both rings were counted
   * - 0x12
     - time-outs
     - ro
     - conversions whose done did not come within 16 logic cycles, since reset (saturates)
   * - 0x13
     - relocks
     - ro
     - bits 7:0 relocks since reset (saturates)

The sequencer states in ``status`` are 0 off, 1 starting, 2 band search, 3 preset hold, 4
acquiring lock, 5 calibrating and 6 running.

Reading the results
-------------------

- The amplifier's gain is the ratio of register 0x0E to register 0x0D. Both readings share
  the delay step, so the step's own size drops out. The gain is for reporting only, and no
  decision in the logic depends on it.
- The ring periods follow from the counts. Each divided tap toggles once every 32 ring
  periods, so a ring's period is ``ring time x 12.8 ns / (64 x edges)``. The counts cover only
  the time that the rings run, from arm to done, so they are small and coarse.
- A saturation bit set with cal_done low means that a trim ended at its limit with its error
  still of the same sign. The calibration cannot reach that phase's spacing or duty and the
  part keeps running with the trims where the search left them.
- cal_fail means that a reading was still over range after the last pass, or that the
  monitor gave no done at all in a reading. Over-range earlier in the calibration is normal
  and sets nothing.

Calibration
-----------

A write of bit 8 in ``control`` starts a calibration once the part is locked, or at once if
it is already running. A loss of lock or a relock during a calibration stops it and powers
the monitor down, and the calibration runs again after the next lock. Clearing enable holds
the oscillator and bias off with the preset applied, and clears any pending calibration.
The trim codes keep their values through a relock and return to their middle code (32) only
on reset.
