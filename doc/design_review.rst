Design review
=============

The plan was reviewed before design work began, by reviewers who had no part in it and worked only from the
specification and the plan. They worked concrete cases through it and kept only faults they could show.
A second review of the plan and the specification, again by reading alone, added five cases (Q1 to Q5).
Each case below names the test or run that covers it, or says plainly that none does yet.

Severity is *serious* where the case breaks a binding row or the lock, *minor* otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - The first filter (200 uA, 22 kOhm, 14 pF, 1 pF) gave 2.86 MHz of bandwidth at tt and 4.55 MHz at ss, and
       52.9 deg of phase margin at ff.
     - serious
     - R1 15 kOhm, C1 39 pF, C2 1.6 pF. Icp is Vref over a res_high_po Rcp of R1's width, so Icp x R1 follows
       only the supply.
     - ``cp`` bench figure ``cp.icp_r1_v`` at every corner; rows bandwidth and phase_margin wait for the model
   * - R2
     - At ss a four-step search with 64-cycle windows can end one band beside the crossing, up to 58 MHz off,
       outside the vctrl window.
     - serious
     - Longer count windows, a neighbour check, bands overlapping by about 40 %, vctrl window comparators.
     - ``vco`` bench rows band_overlap, band_coverage_low and band_coverage_high; the comparators in the ``cp``
       bench; the logic bench and cold_start wait for the logic and model
   * - R3
     - A loop pinned at a rail 7 to 20 MHz off passes a coarse frequency count, so lock asserts on a slipping clock.
     - serious
     - The pfd's lock sampler flags an up or dn pulse still high about 1 ns after its edge.
     - ``pfd`` bench rows pfd_flag_lock, pfd_flag_late and pfd_flag_early; the logic case with vctrl at the
       rail waits for the logic
   * - R4
     - A 6-bit count wraps or never ends when the amplified interval exceeds its span, and calibration takes the
       wrong sign.
     - serious
     - 7-bit saturating counter with over-range, lead at half scale, done time-out in the logic.
     - ``monitor`` bench rows monitor_over_range_high and monitor_over_range_low at plus and minus 40 ps, not met
       yet (over_pos 0 at tt and ff, over_neg 0 at tt and 1 at ff, no figure at ss, CI run of 2026-12-20
       11:51 UTC) and listed as pending; the time-out case waits for the logic
   * - R5
     - The spacing budget summed to 2.25 ps at ss against 2 ps.
     - serious
     - 6-bit trims with a 0.25 ps LSB, taps sized for 0.14 ps sigma.
     - ``quadconv`` bench figures for the trims' LSB and range; rows spacing_after_trim and duty_after_trim
       wait for the quad bench
   * - R6
     - A rise-to-fall reading through an inverting branch carries a skew common to all phases, which moves duty
       0.25 % for each picosecond.
     - serious
     - Each tap stage picks its edge by swapping its inputs, so both edges leave through the same gates.
     - ``monitor`` bench figure ``monitor.fall_rise_offset_ps``: 56 ps at tt and 31 ps at ff in the same run, far
       from the 0.2 ps that the budget allows, so the tap stage is not yet symmetric (listed as pending)
   * - R7
     - A whole transistor loop runs over two hours a corner.
     - serious
     - The specification's two runs: the settling run with a fitted behavioural oscillator and dividers, and
       ten reference cycles on transistors alone.
     - ``loop`` and ``loop10`` benches, rows lock_typical_* and lock10_typical_* (lock_corners_* and
       lock10_corners_* at every corner)
   * - R8
     - A quad bench calibrated on a monitor transfer fitted elsewhere never sees its own taps' mismatch.
     - serious
     - Each mismatch sample simulates its own quad and taps.
     - not built yet: the quad mismatch bench
   * - R9
     - Trap at 50 points a cycle reads an LC tank 0.13 % slow.
     - minor
     - The oscillator bench takes 100 points a cycle.
     - ``vco`` bench (step printed as ``vco.step_ps``); unit test of the frequency measurement on a sine of
       known frequency

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - Q1
     - Taps that compare a phase with its complement cannot see a duty error that all four converters share.
       With every high time at 194 ps all readings stay at 100 ps while duty is 48.5 %.
     - serious
     - Each tap compares its phase with one shared mid-supply reference, keeping the input swap.
     - mon_tap's taps as built; the monitor bench's case with an equal duty error on every phase is not built
       yet (listed as pending)
   * - Q2
     - Nothing pairs a start edge with its own stop edge on running clocks. An untimed enable can take a stop
       edge before the start edge and read about -400 ps on every repeat.
     - serious
     - mon_tap has an arm input retimed by the selected start phase.
     - mon_tap's arm input as built; the bench on running clocks with the arm instant swept over 400 ps is not
       built yet (listed as pending)
   * - Q3
     - The lock sampler looked only 1 ns after the reference edge, so feedback up to about 5 ns early was never
       flagged.
     - serious
     - dn is also sampled 1 ns after the feedback edge, and both flags make phase_slip.
     - ``pfd`` bench rows slip_flag_early_3ns and slip_flag_late_3ns, with slip_flag_early and slip_flag_late at
       1.5 ns, at every corner
   * - Q4
     - A part locked cold on a band 30 MHz from the preset drifts out of the vctrl window as it warms, and relocks.
     - serious
     - None yet. A scratch run of the oscillator (tt, 1.80 V, band 6 held at 0.654 V, which gives 5.000 GHz at
       -40 C) read 5.0002, 5.0108 and 5.0152 GHz at -40, 27 and 125 C. The drift is +15 MHz, the other way from
       the case, and the loop would need vctrl 0.165 V lower, 90 mV above the window's edge. A lock point further
       from the preset, up to half a band step, would leave almost nothing, so the case stays open.
     - not built yet: a committed bench that holds one band from -40 to 125 C after a cold lock (listed as
       pending)
   * - Q5
     - Calibration decides on single conversions, and the spacing budget has no monitor noise term.
     - serious
     - Average each reading over many conversions before a trim decision, and carry monitor noise in the budget.
     - not built yet: spacing_cal, the noise budget and the quad bench

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - B1
     - The preset cannot settle the filter within 1 us. C1 sits behind R1 (R1 x C1 is 0.59 us at tt and 0.76 us
       at ss), so after 1 us of preset the C1 node reads 0.70 V at tt and 0.58 V at ss (``cp`` bench,
       ``cp.preset_c1_v``), and vctrl falls back towards it on release.
     - serious
     - The sequencer must hold preset for about 4 us, which the cold-start budget must carry.
     - ``cp`` bench figure ``cp.preset_c1_v``; the cold_start row waits for the logic and model
   * - B2
     - The pump's up and dn currents differ by 4 to 6 % at the window's ends (``cp.mismatch_pct`` at every
       corner), from the sources' output conductance with no headroom for cascodes.
     - minor
     - None yet; 0.6 % at vdd/2. It moves the static phase offset and the spur, which the pfdcp bench will show.
     - ``cp`` bench figure ``cp.mismatch_pct``; reference_spur waits for the pfdcp bench

   * - B3
     - The whole IP's oscillator runs slower than the oscillator bench's at the same band and vctrl: 13.6 MHz at ff
       (4.986 against 5.000 GHz at 1.106 V, band 14) in ``loop10``'s in-place reading. The oscillator bench loads
       vcobuf with 40 fF a side, while the quad's AC-coupled clock inputs are about 70 to 80 fF a side by estimate.
     - minor
     - ``loop10`` reads the oscillator in place, with vctrl held, before its run. The oscillator bench's load is
       to be raised to the quad's own input, which moves the band table by about 0.3 %.
     - ``loop10`` log line "whole IP at vctrl ... runs at ..." at every corner; band_coverage rows

Plan changes
------------

Each change below was forced by a measured figure, or by a case above, and names the run that showed it.

- quad gives div2 a CML pair, ``ical`` and ``icalb``, in place of the plan's ``ical`` and ``qcal``. The Q side's
  matched load is a dummy inside the cell.
- div2 runs at 1.0 mA, not 2 mA. Its clock pair is held at W = 3 um to keep the quad's loads equal, and at 0.4 to
  0.5 mA a latch that size lost count at ss (``divider`` bench, ss, noted in the div2 failure note). tspc8 takes
  48 uA against 0.5 mA.
- The oscillator covers 4.62 to 5.40 GHz at tt (``vco`` bench, tt), narrower than the planned 4.50 to 5.50 GHz,
  because the gain limit and the overlap target pull against each other. It still covers 4.95 to 5.05 GHz at every
  corner.
- R1 is 14.1 um of res_high_po 0.35 um, not 16 um: the kit's head resistance put 16 um at 16.9 kOhm (lf failure
  note).
- mon_tap compares each phase with a shared mid-supply reference (Q1) and has an arm input (Q2). Its chop swaps the
  two internal paths after the crossbar and keeps the earlier edge on the start line, so both chop states read with
  the same sign and their mean cancels the two lines' offsets. A chop that swapped start and stop ahead of mon_dly
  would read minus the interval plus the delay, far out of range. The amplifier's and digitizer's own offsets cancel
  in the calibration's mean nulling, as the plan already counts on.
- The pump's preset also stops the pump currents, so a running pfd cannot drag vctrl off the preset level.
