Design review
=============

Each case below is a concrete way in which proquad fails, or as planned would have failed, a binding row or the
lock. Every row gives the fix and the test or run that covers the case, or says plainly that none does yet.
Severity is *serious* where the case breaks a binding row or the lock, *minor* otherwise.

Cases in the plan
-----------------

These cases were found before design work began, by working concrete cases through the specification and the
plan, by reading and arithmetic alone.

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
     - ``pfd`` bench rows slip_flag_in_lock, slip_flag_late and slip_flag_early; the logic case with vctrl at the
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

Second reading of the plan
--------------------------

A second reading of the plan and the specification, again by reading alone, added five cases.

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

Review of the first loop
------------------------

The review of the first loop was a reading of the netlists and benches, with a few short simulations, and a
reading of the waveforms of a clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - D1
     - mon_tap's tap stages do not switch like comparators. Phase to line takes 365 to 412 ps, their low level
       sits at 0.41 to 0.58 V against a NAND trip near 0.8 V, and the lines toggle 1.8 to 3.1 ns after arm.
     - serious
     - Planned: a fast differential comparator per phase against one shared mid-supply reference, biased only
       while armed, whose inputs are swapped to pick the edge.
     - not built yet
   * - D2
     - Edge pairing races the lines. With Q 40 ps late the monitor reads 519 to 528 ps against a true 140 ps,
       and a rise-to-fall case reads -249 ps, timed from the previous period's stop edge.
     - serious
     - Planned: arm retimed by full-swing flip-flops on the selected start phase's falling edge, so that a
       reading pairs the start edge with the stop edge that follows it in the same period.
     - not built yet
   * - D3
     - The chop exchanges two lines after the taps, so every per-phase and rise-to-fall offset stays in both
       chop states. I-Q and Ib-Qb differ by 4.9 ps at tt and 9.7 ps at ff for a true 3 ps.
     - serious
     - Planned: the chop changes the sign of the time difference at the amplifier's input, and where it swaps a
       comparator's inputs it inverts that comparator's output too, so both states time the same edges.
     - not built yet
   * - D4
     - The time amplifier's gain comes from its NOR delay, 5.6 near zero falling to 2.9 at plus and minus 40 ps.
     - serious
     - Planned: a gain set by a current or size ratio of like devices, with a latency under 1 ns.
     - not built yet
   * - D5
     - The vernier step (1.7 ps, 0.43 % of the period) is below the rings' mismatch (about 3 ps sigma), and the
       count wraps before it saturates.
     - serious
     - Planned: a step of at least four sigma of the rings' mismatch, about 1 ps at the amplifier's input, with
       averaging that dithers the delay code, and a count that saturates with over-range of the right sign.
     - not built yet
   * - D6
     - mon_dly needs code 58 of 63 at ff and overshoots at code 8 at ss, with uneven steps of 0.74 to 1.01 ps.
     - serious
     - Planned: a range that covers a quarter interval plus the path offsets at every corner, with a coarse bit.
     - not built yet
   * - D7
     - The ten-cycle run does not start in lock, and its pass figures cannot fail on a loop that does not
       correct. The oscillator ran 440 to 590 ppm off during the run, at ss the phase error grew from 59.8 to
       61.8 ps with correction_ok still 1, and ref carried a runt.
     - serious
     - Planned: the run starts with the IP's own oscillator settled in place within 20 ppm, the reference 60 ps
       ahead of the settled feedback edges and a clean first reference edge, and it passes only when the
       phase error shrinks by at least half of what the linear loop predicts from the measured pump current,
       filter and oscillator gain.
     - not built yet
   * - D8
     - The oscillator bench and the settling run's fit load vcobuf with 40 fF and feed it ideal bias, so the
       whole IP runs 11.7, 11.9 and 13.6 MHz slower in place at tt, ss and ff. The settling run locks at
       0.960 V where the IP needs 1.093 V at tt, and the divider "lag" in the fit fits nothing.
     - serious
     - Planned: the oscillator bench loads vcobuf with the quad and dividers themselves and takes its bias from
       bias.sp, and the settling run's fit follows that bench.
     - not built yet
   * - D10
     - The pfd bench loads up and dn with 10 fF against the pump's 20 and 12 fF. At ss dn rises 9 ps before upb
       falls, which nets -1.19 uA and about 47 ps of static phase offset, and the settling run's errors at tt,
       ss and ff (13.7, 18.6 and 15.3 ps) all have one sign.
     - serious
     - Planned: the pfd bench loads up, upb, dn and dnb with the pump's own switches.
     - not built yet
   * - D11
     - Comments state wrong values: the oscillator's tail, vcobuf's tail and the varactor ladder's current, the
       ss temperature in cp.sp, the switch gate and the shortest pulse in pfd.sp, and ib_mon, which drives
       nothing.
     - minor
     - vco.sp and vcobuf.sp give each mirror's ratio and its current at tt. The oscillator's tail is 5.8 mA,
       since its 5x mirror runs in triode at 86 uA, against 7.1 mA from the ratios. vcobuf's tail is 4.1 mA
       against 3.6 mA from its ratio. The ladder carries 100 uA, as its comment said. cp.sp, pfd.sp and ib_mon:
       planned correction from their netlists.
     - A 20 ns transient of vco, coil and vcobuf at tt, with 20 uA into both bias inputs, band 0 and vctrl
       0.9 V (a run while designing, not committed). For cp.sp, pfd.sp and ib_mon: not built yet.
   * - D12
     - tools/results.py showed the value of largest magnitude at each corner, which is the best and not the
       worst figure of a row with a minimum, and it left a row blank at every corner when one corner's run gave
       no figure (the monitor's over-range rows at tt and ff). The unit tests passed with the settling run's
       worst phase error taken as the first error or the mean, and with a wrong phase-error window. This
       document cited rows ``pfd_flag_*`` that do not exist.
     - minor
     - results.py shows the worst figure for each row's limit (for a row with both, the one furthest outside
       or nearest a bound), marks with ``*`` a figure that the bench printed for a row that has no value, and
       stops on a missing or garbled report.json or values.csv. Unit cases with unequal values and known
       answers cover the settling run's worst phase error, duty on both sides of 50 % and the phase-error
       window. R3 names the pfd bench's rows as they are.
     - Unit tests test_results.py, test_settle_figures_take_the_worst_of_unequal_errors,
       test_duty_on_either_side_of_half, test_duty_of_a_clock_that_starts_high and the two
       test_phase_error_window tests. Each fails when its slip is planted in a copy of the project.
   * - D13
     - ``make loop`` exits 1 on a clean clone, so the ten-cycle run never starts.
     - minor
     - Planned: the ten-cycle run starts whatever the settling run's verdict, and the target fails only after
       both have run.
     - not built yet
   * - D14
     - The product cell carries an 11 fF nudge capacitor on icalb.
     - minor
     - Planned: the nudge is removed, and ical and icalb are balanced by construction.
     - not built yet
   * - D15
     - The Q and Qb dummy load has 30 % less gate capacitance than div2's input, which gives about 1 ps of I-Q
       skew.
     - serious
     - Planned: a dummy that copies div2's input stage.
     - not built yet
   * - D16
     - With every trim at code 32 the duty is 48.9, 52.9 and 48.1 % at tt, ss and ff. At ss the duty trim
       reaches 13.5 ps against an 11.5 ps offset, and the skew and duty LSBs are 0.6 and 0.9 ps against the
       0.4 ps planned at ss (R5).
     - serious
     - Planned: duty near 50 % at code 32 at every corner, and trims sized for the planned LSB with reach over
       the offset plus mismatch.
     - not built yet
   * - D17
     - The divider bench never checks that fb toggles, nor that the divider stays still at ff with its input
       removed.
     - minor
     - Planned: divider bench figures for fb's toggle and for self-oscillation at ff with the input removed.
     - not built yet

Review of the rebuilt monitor
-----------------------------

The monitor's design was reviewed by reading before it was built.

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
  The review of the first loop (D3) showed that this chop leaves every per-phase and rise-to-fall offset in place,
  and the plan now changes the sign of the time difference at the amplifier's input instead.
- The pump's preset also stops the pump currents, so a running pfd cannot drag vctrl off the preset level.
