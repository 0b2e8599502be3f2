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
     - ``cp`` bench figure ``cp.icp_r1_v`` at every corner; ``model`` bench rows bandwidth and phase_margin at
       every corner (1.97, 2.09 and 1.69 MHz, 64.6, 63.6 and 63.3 deg at tt, ss and ff, ``signoff sim`` while
       designing); fault ``lf_r1_short`` (R1 drawn at a tenth of its length) reads 19.1 deg at tt
   * - R2
     - At ss a four-step search with 64-cycle windows can end one band beside the crossing, up to 58 MHz off,
       outside the vctrl window.
     - serious
     - Longer count windows, a neighbour check, bands overlapping by about 40 %, vctrl window comparators.
     - ``vco`` bench rows band_overlap, band_coverage_low and band_coverage_high; the comparators in the ``cp``
       bench; logic bench cases ``cold_tt_mid``, ``cold_tt_edge``, ``cold_ss_mid``, ``cold_ss_edge`` (this case's
       band table), ``cold_ff_mid`` and ``cold_ff_edge``, which keep the nearer band and lock in 10.3 to 10.5 us;
       ``model`` bench row cold_start with the logic's own RTL
   * - R3
     - A loop pinned at a rail 7 to 20 MHz off passes a coarse frequency count, so lock asserts on a slipping clock.
     - serious
     - The pfd's lock sampler flags an up or dn pulse still high about 1 ns after its edge.
     - ``pfd`` bench rows slip_flag_in_lock, slip_flag_late and slip_flag_early; logic bench cases ``rail_low``
       and ``rail_inside`` (vctrl pinned 14 MHz slow, where the fb count alone would pass), which never report
       lock, and ``slips_three`` and ``slips_four``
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
     - ``quadconv`` bench rows quad_skew_lsb and quad_duty_range_margin (the second not met, listed as
       pending); rows spacing_after_trim and duty_after_trim wait for the quad mismatch bench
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
       1.5 ns, at every corner; logic bench case ``fb_early_3ns``, which reports loss of lock within 2 us and
       relocks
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
     - spacing_cal averages 16 conversions in each chop state with the delay code dithered by one code; logic
       bench cases ``cal_duty_large``, ``done_stall`` and ``reset_ref_loss`` calibrate against 0.4 ps rms of
       noise a conversion to 0.83 ps of spacing or better. The budget's monitor noise term and the quad mismatch
       bench are not built yet.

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
     - ``cp`` bench figure ``cp.preset_c1_v``; seq holds preset for 4 us, and the ``model`` bench row cold_start
       runs the logic's RTL (11.1, 10.3 and 11.3 us at tt, ss and ff, ``signoff sim`` while designing)
   * - B2
     - The pump's up and dn currents differ by 4 to 6 % at the window's ends (``cp.mismatch_pct`` at every
       corner), from the sources' output conductance with no headroom for cascodes.
     - minor
     - None. At 0.40 V the static phase offset is -17.2, -17.1 and -17.4 ps at tt, ss and ff, against -1.3,
       +2.5 and -0.5 ps at vdd/2, and the worst spur over the window is -82.1 dBc (ss, vdd - 0.45 V).
     - ``cp`` bench figure ``cp.mismatch_pct``; ``pfdcp`` bench figure ``pfdcp.offset_ps`` and row
       reference_spur at three lock points

   * - B3
     - The whole IP's oscillator runs slower than the oscillator bench's at the same band and vctrl: 13.6 MHz at ff
       (4.986 against 5.000 GHz at 1.106 V, band 14) in ``loop10``'s in-place reading. The oscillator bench loads
       vcobuf with 40 fF a side, while the quad's AC-coupled clock inputs are about 70 to 80 fF a side by estimate.
     - minor
     - The oscillator bench and the loop fits run the IP's own chain, with vcobuf loaded by the quad, div2 and
       tspc8 and bias from the bias cell (D8).
     - ``vco`` bench rows band_coverage_low, band_coverage_high and band_overlap; ``loop10`` figure
       ``loop10.in_place_error_ppm``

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
     - The IP's own oscillator is preset by initial condition on vctrl and the filter, with no clamp source,
       and run with the reference level with the first fb edge until it reads within 19.5 ppm of 5.0 GHz
       (Newton steps on vctrl, run on pll_top alone with the monitor's taps as load, whose readings track the
       whole IP's within 1 ppm). The whole IP's own accepting run is resumed with the reference moved 60 ps ahead of the next
       fb edge for ten cycles. The reference is a squared sine through 100 Ohm with 50 ps edges that opens at
       its lowest point, so it has no runt. Counts are real oscillator edges in each reference period.
       correction_ok needs at least half the shrink that the linear loop predicts from the measured Icp, R1,
       C1, C2 and oscillator gain, with R1 C2 spreading each correction (N6).
     - ``loop10`` at tt, ss and ff (``signoff sim`` while designing): in place -1.1, -2.3 and -4.2 ppm, phase
       error 59.8 to 32.6, 59.9 to 36.9 and 59.6 to 34.0 ps against a linear prediction of 39.0, 39.8 and
       38.9 ps, 32 edges in every period; unit tests with a loop that does not correct, a correction under
       half the prediction, sign slips, and counts of 31, 33 and 16
   * - D8
     - The oscillator bench and the settling run's fit load vcobuf with 40 fF and feed it ideal bias, so the
       whole IP runs 11.7, 11.9 and 13.6 MHz slower in place at tt, ss and ff. The settling run locks at
       0.960 V where the IP needs 1.093 V at tt, and the divider "lag" in the fit fits nothing.
     - serious
     - The oscillator bench and the loop fits run the IP's own chain (vco, coil and vcobuf loaded by the
       quad, div2 and tspc8 with the lane loads, bias from the bias cell). Each vctrl level is its own run
       held 12 ns, because the oscillator takes about 20 ns to settle after a start or a large bank step, and
       bands run in pairs that differ in bit 0 alone. The dividers' real delay, walked back from the fb edge to
       the tank edge that clocked it (about 0.73 ns at tt), goes to the loop model, and osc_div.sp no longer
       claims a fitted delay. The remaining gap between the settling run's lock vctrl (1.038 V) and the whole
       IP's (1.087 V) at tt is mostly the 0.1 % that 50 points a cycle reads slow (R9).
     - ``vco`` bench figure ``vco.settle_error_mhz`` (0.91, 1.36 and 0.20 MHz against a 30 ns held run at tt,
       ss and ff); ``loop`` and ``loop10`` at every corner
   * - D10
     - The pfd bench loads up and dn with 10 fF against the pump's 20 and 12 fF. At ss dn rises 9 ps before upb
       falls, which nets -1.19 uA and about 47 ps of static phase offset, and the settling run's errors at tt,
       ss and ff (13.7, 18.6 and 15.3 ps) all have one sign.
     - serious
     - The pfd bench loads its outputs with the pump itself. The new ``pfdcp`` bench (pfd, cp, lf and bias
       with the oscillator's vctrl pin) finds the skew at which the pump's net charge a cycle is zero and the
       spur at three lock points. The first cut's offset came from the pump drawing about 8 fC more through dn
       than through up at equal widths, not from the edges, so the pfd's up half now takes its reset through
       1.5 um of res_high_po and its pulse ends about 30 ps after dn's. The offset at vdd/2 went from +19.5,
       +25.7 and +18.7 ps to -1.3, +2.5 and -0.5 ps at tt, ss and ff.
     - ``pfdcp`` bench figure ``pfdcp.offset_ps`` and row reference_spur (-85.1, -82.1 and -86.2 dBc, worst
       of three lock points, with the oscillator gain taken as the plan's 105 MHz/V plus 25 %); ``pfd``
       bench figure ``pfd.shortest_ps``; unit tests in test_pfdcp.py
   * - D11
     - Comments state wrong values: the oscillator's tail, vcobuf's tail and the varactor ladder's current, the
       ss temperature in cp.sp, the switch gate and the shortest pulse in pfd.sp, and ib_mon, which drives
       nothing.
     - minor
     - vco.sp and vcobuf.sp give each mirror's ratio and its current at tt. The oscillator's tail is 5.8 mA,
       since its 5x mirror runs in triode at 86 uA, against 7.1 mA from the ratios. vcobuf's tail is 4.1 mA
       against 3.6 mA from its ratio. The ladder carries 100 uA, as its comment said. cp.sp gives the tail's
       headroom at ss (125 C), and pfd.sp gives the pump's switch gates (pfet 11 fF off and 18 fF on, nfet 7
       and 11 fF) and the shortest pulse with the pump as load (157, 221 and 113 ps at tt, ss and ff).
     - A 20 ns transient of vco, coil and vcobuf at tt, with 20 uA into both bias inputs, band 0 and vctrl
       0.9 V (a run while designing, not committed); ``pfd`` bench figure ``pfd.shortest_ps``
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
     - ``make loop`` runs both benches whatever the other rows do, and exits non-zero only where a bench
       printed no figures.
     - ``make loop`` from a clean clone
   * - D14
     - The product cell carries an 11 fF nudge capacitor on icalb.
     - minor
     - The nudge is gone from the cell. The benches set ical and icalb apart, and the quad's div2 copy,
       with an initial condition or a short kick of their own.
     - ``quadconv`` at every corner and ``power`` at tt (52.2 mW with the quad running)
   * - D15
     - The Q and Qb dummy load has 30 % less gate capacitance than div2's input, which gives about 1 ps of I-Q
       skew.
     - serious
     - Q and Qb carry a dividing copy of div2's latch pair at div2's tail current, and the quadconv bench
       loads I and Ib with div2 and tspc8 themselves.
     - ``quadconv`` bench figure ``quadconv.iq_skew_ps`` at code 32 with no mismatch: -0.08, -0.01 and
       -0.09 ps at tt, ss and ff
   * - D16
     - With every trim at code 32 the duty is 48.9, 52.9 and 48.1 % at tt, ss and ff. At ss the duty trim
       reaches 13.5 ps against an 11.5 ps offset, and the skew and duty LSBs are 0.6 and 0.9 ps against the
       0.4 ps planned at ss (R5).
     - serious
     - The trim steps are sized for their share of charge in an edge (1.958 per bit), the input inverters
       are four times larger, which halves their mismatch, and the duty is recentred at code 32 (48.2, 51.0
       and 48.6 % at tt, ss and ff). The skew LSB across code 32 is 0.19, 0.36 and 0.10 ps. The duty trim still
       falls short once three sigma of converter mismatch (8.1 ps at tt, 14.0 ps at ss, from six fixed-seed
       samples) is added to the code-32 offset, and would need about twice its reach at ss. A duty bank at
       0.45 times the conductance doubled the reach but moved the code-32 offset to +62 ps at ss.
     - ``quadconv`` bench rows quad_skew_lsb (met) and quad_duty_range_margin (-0.06, -0.44 and -0.30 against
       0.333, listed as pending), with codes 0, 32 and 63 of both trims and both cross-terms printed
   * - D17
     - The divider bench never checks that fb toggles, nor that the divider stays still at ff with its input
       removed.
     - minor
     - The divider bench drives div2 at 3.0 GHz (6.0 GHz at the oscillator, above the top band at every
       corner) and checks fb's ratio, and counts the edges of div2's output and fb with the input held at the
       common mode and at a CML high.
     - ``divider`` bench rows divider_fb_fast, divider_idle_out and divider_idle_fb at tt, ss and ff

