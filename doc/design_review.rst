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
       band table), ``cold_ff_mid``, ``cold_ff_edge`` and ``cold_tt_near``, which keep the nearer band and lock in
       21.7 to 22.3 us;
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
     - ``quad`` bench: each sample's drawn quad with mon_tap, and its own mon_ta, mon_vro and mon_dly runs, with
       the sample's mismatch; rows spacing_after_trim and duty_after_trim (listed as unmet, see the drawn quad's
       cases below)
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
     - ``warm`` bench rows warm_drift_margin and warm_search_margin at every corner (M2, M3)
   * - Q5
     - Calibration decides on single conversions, and the spacing budget has no monitor noise term.
     - serious
     - Average each reading over many conversions before a trim decision, and carry monitor noise in the budget.
     - spacing_cal averages 16 conversions in each chop state with the delay code dithered by one code; logic
       bench cases ``cal_duty_large``, ``done_stall`` and ``reset_ref_loss`` calibrate against 0.4 ps rms of
       noise a conversion to 0.83 ps of spacing or better. The ``quad`` bench adds 0.28 ps rms a conversion at
       the amplifier's input, the budget's 0.15 ps at three sigma after 32 conversions (N7), from a generator
       seeded by the mismatch sample.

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
       runs the logic's RTL (22.5, 22.0 and 21.9 us at tt, ss and ff, ``signoff sim`` while designing)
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
     - Two shared comparators, X on the start phase and Y on the next, each phase reaching them through one
       transmission gate. Each comparator has two swappable lvt input pairs and a symmetric OTA output, and
       the reference and bias follow mon_en. Rising edges are detected at every corner. The falling-edge path
       is still slow: 41 ps behind the rising one at tt in the first build and 22.4 ps at ff in the second.
     - ``pairing`` bench (0 of 128 mispaired at tt and ff, 6 at ss, all rise-to-fall); ``monitor`` bench row
       monitor_fall_rise (not met, listed as pending)
   * - D2
     - Edge pairing races the lines. With Q 40 ps late the monitor reads 519 to 528 ps against a true 140 ps,
       and a rise-to-fall case reads -249 ps, timed from the previous period's stop edge.
     - serious
     - arm is retimed on the start phase's falling edge, both capture flops are armed by the retimed arm, and
       the flops reset their first stage.
     - ``pairing`` bench row monitor_pairing, 128 re-arms over 400 ps for all eight selections at every corner:
       met at tt and ff, 6 mispaired at ss (listed as pending)
   * - D3
     - The chop exchanges two lines after the taps, so every per-phase and rise-to-fall offset stays in both
       chop states. I-Q and Ib-Qb differ by 4.9 ps at tt and 9.7 ps at ff for a true 3 ps.
     - serious
     - The chop exchanges the two edges at the amplifier's input only, so the taps are identical in both chop
       states and the amplifier's and digitizer's offsets cancel in the difference.
     - ``monitor`` bench rise-to-rise readings within 1.3 ps of the true error at tt in the first build; rows
       monitor_duty_chop0 and monitor_duty_chop1 not met (listed as pending)
   * - D4
     - The time amplifier's gain comes from its NOR delay, 5.6 near zero falling to 2.9 at plus and minus 40 ps.
     - serious
     - Two dual-slope stages with a shared NAND cut, each with a gain of 1 + 5/4 from a ratio of like devices.
     - ``monitor`` bench figure ``monitor.gain_edges``, 4.87 at tt from edge times; the gain from counts is not
       right yet (small positive inputs over-range)
   * - D5
     - The vernier step (1.7 ps, 0.43 % of the period) is below the rings' mismatch (about 3 ps sigma), and the
       count wraps before it saturates.
     - serious
     - A 7-bit count read from the flops' inverted outputs, with a zero detector, a top latch and an over flag,
       and a vernier step of 1.1 ps (0.24 ps at the amplifier's input). Negative inputs still wrap in the
       half-period coincidence detector, and small positive inputs end at once with over at 126 or 127.
     - ``monitor`` bench rows monitor_over_range_high, monitor_over_range_low and monitor_missed, not met (listed
       as pending)
   * - D6
     - mon_dly needs code 58 of 63 at ff and overshoots at code 8 at ss, with uneven steps of 0.74 to 1.01 ps.
     - serious
     - A scaled-unit capacitor bank of 6 bits and a coarse MIM bit, with a matched stop path: 41 to 143 ps in
       0.94 ps steps at tt.
     - ``monitor`` bench figures for the delay's range and step at every corner
   * - D7
     - The ten-cycle run does not start in lock, and its pass figures cannot fail on a loop that does not
       correct. The oscillator ran 440 to 590 ppm off during the run, at ss the phase error grew from 59.8 to
       61.8 ps with correction_ok still 1, and ref carried a runt.
     - serious
     - The IP's own oscillator is preset by initial condition on vctrl and the filter, with no clamp source,
       and run with the reference level with the first fb edge until it reads within 19.5 ppm of 5.0 GHz
       (one pll_top reading, with the monitor's taps as load, gives the in-place offset and the first Newton
       step on vctrl, and the whole IP takes the further steps; a run whose first fb edge lands over 100 ps from
       the placed reference stops at that edge and reruns with the reference on it). The whole IP's own
       accepting run is resumed with the reference moved 60 ps ahead of the next fb edge for ten cycles. The reference is a squared sine through 100 Ohm with 50 ps edges that opens at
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
       held 8 ns, and bands run in pairs that differ in bit 0 alone. The oscillator takes about 20 ns to settle
       after a start or a large bank step, and 8 ns reads 0.4 to 1.8 MHz above a 12 ns hold with the gain within
       0.3 % at tt and ff, and the loop and model rows held at every corner (``loop`` and ``model`` while
       designing). The dividers' real delay, walked back from the fb edge to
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

Review of the rebuilt monitor
-----------------------------

The monitor's new design (front end, pairing, chop, amplifier, digitizer, delay, device count and bench plan) was
reviewed by reading and arithmetic, with two short runs of single devices for leakage, before its circuits were
built, by a reviewer who had only the specification and that design. V1 to V10 are its cases, and V11 and V12 were
found while building. The monitor does not meet its rows yet, so most cases stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - V1
     - The digitizer's zero point is its lead over its step, and the step carries the rings' mismatch, so the
       range moves with corner and sample. At ss with the planned 2.6 ps step, +40 ps reads 118 and -40 ps reads
       8, and neither raises over.
     - serious
     - Ring devices four times larger (sigma about halved) and a 1.1 ps step, so that plus and minus 40 ps
       saturate. The lead is built from the rings' own devices. Negative inputs still wrap in the half-period
       detector.
     - ``monitor`` rows monitor_over_range_high and monitor_over_range_low, not met (listed as pending)
   * - V2
     - A front end biased only while armed cannot settle its mid-supply reference before the first edge, about
       600 ps after arm, and its undefined output can clock the retiming flop.
     - serious
     - The reference, the comparators' tails and the amplifier's bias follow mon_en, and arm only resets and arms
       the flops. spacing_cal waits 16 logic cycles (205 ns) after mon_en before the first arm.
     - ``pairing`` bench, re-armed with the bias settled; logic RTL state S_POWER
   * - V3
     - A 4-code gain step reads 1 or 2 counts bypassed and 5 or 6 amplified, so the gain reads anywhere from 2.5
       to 6 for a true 5.
     - serious
     - The gain is read over a larger code step, amplified and bypassed, in both chop states, and the gain from
       edge times is printed beside it.
     - ``monitor`` figures ``monitor.gain`` and ``monitor.gain_edges``; the gain from counts is still wrong (1.16
       at tt), because small positive inputs over-range
   * - V4
     - At 34 us a device a point, the planned monitor bench costs about 28 CPU minutes at tt and the pairing
       bench 23 a corner.
     - serious
     - The chain is not split, because edges may not be replayed between the monitor's cells. The front end's
       step is set from the measured cost, and the pairing bench keeps all eight selections at 16 arm instants.
     - ``monitor`` 597, 730 and 487 s and ``pairing`` 96, 113 and 116 s at tt, ss and ff
   * - V5
     - The planned cells add up to 465 devices against 450.
     - serious
     - Cuts were named, but the monitor as built holds 546 devices.
     - ``monitor`` row monitor_devices, not met (listed as pending)
   * - V6
     - An idle row of 0.1 uA fails on the ring devices' leakage alone at ss (72 nA) and at the hot crossing (3.7
       uA).
     - serious
     - The idle row is 5 uA, which a bias left on fails. The build first drew 34 to 65 uA from the ring divider's
       floating nodes and the count-enable flop's master, which now reset with mon_rst.
     - ``monitor`` row monitor_idle: 0.030, 0.61 and 0.006 uA at tt, ss and ff
   * - V7
     - The equal-duty reading in one chop state carries up to one LSB of truncation plus the fall-rise offset and
       twice the comparators' mismatch, 1.23 ps at ss against 1 ps.
     - serious
     - A smaller LSB and comparator pairs of 16 um lvt. The fall-rise offset is far larger than planned, so the
       case is open.
     - ``monitor`` rows monitor_duty_chop0 and monitor_duty_chop1, not met (listed as pending)
   * - V8
     - The preamplifier's source node lags on a falling phase whenever the slew exceeds its tail current over its
       capacitance, about 11 ps of fall-rise offset for 25 fF and 0.5 mA.
     - minor
     - The tail was raised to about 0.8 mA. The lag was confirmed and is larger than estimated.
     - ``monitor`` row monitor_fall_rise, not met (listed as pending)
   * - V9
     - The planned vernier step is 3.7 sigma of the rings' mismatch, not four.
     - minor
     - Larger ring devices. The 1.1 ps step as built is about two sigma by estimate, so the case is open.
     - ``monitor`` figure for the vernier step; the quad mismatch bench, not built yet
   * - V10
     - Over-range was to be read in chop state 0 alone, so a swapped sign in the chop-1 decode would pass.
     - minor
     - Plus and minus 40 ps are read in both chop states, and over_pos needs 127 with over at chop 0 and 0 with
       over at chop 1.
     - ``monitor`` figures ``monitor.over_pos`` and ``monitor.over_neg``
   * - V11
     - One conversion that ended with count0 between the rails stopped the whole monitor bench, so no monitor
       figure reached sign-off at tt or ss.
     - serious
     - A missed conversion is counted, its figures are left out so that their rows fail, and every other figure
       is still printed.
     - ``monitor`` row monitor_missed: 2 at tt, 4 at ss, 0 at ff (listed as pending)
   * - V12
     - A small positive time difference at the digitizer (+6 to +67 ps) often ends within 0.5 ns with over raised
       at count 126 or 127, mostly in chop state 1.
     - serious
     - None yet.
     - ``monitor`` bench gain, duty and over-range figures at tt and ss

The drawn quad and its mismatch bench
------------------------------------

The quad was drawn in Magic Tcl (``layout/quad.tcl``, with the converter cell in ``layout/quad_conv.tcl``) and
signed off on its own in ``signoff/quad.toml``. These cases were found by running the extracted quad in the block
benches and in the quad mismatch bench, whose method is given first.

The ``quad`` bench runs once for each of the 8 fixed-seed mismatch samples at each corner. One transient of the
extracted quad, with its lane loads, div2 and tspc8 on ``ical`` and ``icalb`` and mon_tap on its outputs, reads
every phase's edges at mid codes under each of the eight tap selections in both chop states, the delays from each
phase to the start and stop lines, and each phase's rising and falling edge at skew and duty codes 0, 16, 48 and 63.
On the third monitor build, a short run of mon_dly and mon_ta first searches the amplifier's offset trim on the
sample's own amplifier with zero = 1, as the calibration will, and then measures its transfer in each chop state at
the reached code, and a run of mon_vro gives the ring periods and one conversion each way round. Readings between
these runs are interpolated piecewise-linearly in the code tables, and tb/mon_sample.sv forms the sign and the
7-bit magnitude, saturating with over, plus 0.28 ps rms of noise at the amplifier's input (Q5). Until the
calibration logic reads sign and magnitude itself, one function there turns them into the single count that
spacing_cal takes today. spacing_cal runs in Verilator on those readings, and the transient then resumes at the codes
that it reached, so the row figures come from transistors alone. The composed reading carries what the measured
tables carry.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - L1
     - The first drawn quad missed quad_spacing_mid at ss with 2.35 ps (Q rise to Ib rise 97.6 ps), because the div2
       copy's clock wiring loaded ``qcal`` and ``qcalb`` about 11 fF more than div2 loaded ``ical`` and ``icalb``,
       and the master-slave crossing left each output pair 1.5 to 4 fF apart.
     - serious
     - The copy's latches are turned over and its slave mirrored, the div2 port repeats the copy's clock lines,
       balancing lines are added on ``icalb`` and ``qcal``, and div2's schematic carries 11 fF of estimated
       wiring on each input.
     - ``signoff run signoff/quad.toml``: quad_spacing_mid 0.52, 1.29 and 0.96 ps at tt, ss and ff, while
       designing
   * - L2
     - On the extracted quad the converters ran at 58.5 % duty at ss at code 32, and the skew step across code 32
       was 0.45, 0.92 and 0.32 ps at tt, ss and ff, against 0.19, 0.36 and 0.10 ps on the schematic. The input
       stage's and stage f's rise and fall paths drifted 30 ps apart from tt to ss, and the drawn bank's carry
       into bit 5 was 5 to 13 LSB strong.
     - serious
     - Stage f 4 and 7.8 um, stage c nfet 2.7 um, a weaker duty-bank base, bit-5 resistors of 1.2 um (skew) and
       1.15 um (duty) (quad failure notes).
     - ``quadconv`` on the extracted quad: quad_skew_lsb 0.10, 0.18 and 0.08 ps, duty at code 32 within 2.5 % at
       every corner, while designing
   * - L3
     - The retuned converters have about twice the high-time mismatch at ss (three sigma 20.7 ps against 14.0 ps),
       and the duty-margin figure still used the old value.
     - serious
     - The figure was refreshed from 16 mismatch samples of one extracted converter, so quad_duty_range_margin now
       reads 0.20 at ss against 0.333.
     - ``quadconv`` row quad_duty_range_margin (listed as unmet at ss)
   * - L4
     - Magic writes every finger and every unit of an m-device as its own transistor, about 1,100 in the quad, so a
       bench on the extracted quad ran about ten times slower (``quadconv`` 310 s against 30 s at tt) and the whole
       of CI would have taken hours.
     - serious
     - The benches of ``signoff/proquad.toml`` simulate signoff's extraction with identical parallel fingers folded
       into one instance (m and mult, so the kit's models keep the mismatch of independent fingers)
       (``layout/merge_parallel.py``). The drawn quad's own configuration keeps signoff's extraction.
     - ``quadconv`` at tt on both netlists: spacing_mid 1.3016 and 1.3016 ps, skew_lsb 0.4491 and 0.4489 ps, while
       designing; unit tests of the folding
   * - L5
     - A phase that mon_tap's selection gates connected to a comparator rose about 9 ps late, and the idle monitor
       left I and Q connected, so the trims were set under one loading and the receiver saw another. The mid-code
       spacing was 7.7 to 13 ps at tt, mostly from this (M1).
     - serious
     - Each phase enters mon_tap through its own NAND with mon_en and three inverters, ahead of the selection
       gates, so the quad's four outputs see equal loads whatever the selection. The buffers add about 135 ps to
       both lines and 44 devices, and the pairing bench then found one mispaired reading at tt.
     - a four-driver testbench outside the benches: each phase edge within 0.02 ps over every selection, where it
       moved up to 14 ps; ``quad`` bench in CI
   * - L6
     - Under mismatch mon_ta's output offset at zero input spans -60 to +59 ps at tt and -94 to +115 ps at ss, wider
       than the vernier's input window, so readings end over range in both chop states, the chop cancels nothing,
       and spacing_cal drives the trims to their rails with cal_fail set.
     - serious
     - None yet. Larger sources at the same current were tried in twelve ways and none held the gain near 5 and the
       latency under 1 ns together (mon_ta offset note).
     - ``quad`` bench rows spacing_after_trim and duty_after_trim (listed as unmet after three attempts)
   * - L7
     - mon_tap's stop-less-start delay differs across the eight selections by 16 to 41 ps (rise-to-rise) and 3 to
       43 ps (rise-to-fall) at tt under mismatch, where M1 asks for 0.3 ps at three sigma.
     - serious
     - None yet.
     - ``quad`` bench tap tables
   * - L8
     - In 3 of 8 samples at every corner the vernier's fast ring is slower than the slow one, so the conversion
       never ends (M6).
     - serious
     - Rings of 32 times the area make the step positive in all 24 cases, but the monitor bench then missed 10
       conversions at tt, so the change is not in place (mon_vro ring note).
     - ``quad`` bench ring tables
   * - L9
     - At ss a mismatch sample's converter stopped toggling at duty code 63, or near skew code 63, in the code
       tables of the second attempt, so no sample gave the after-trim figures there.
     - serious
     - None yet beyond the retuned duty bank; the calibration walks codes to their rails when the readings are over
       range (L6).
     - ``quad`` bench at ss

   * - L10
     - At ss div2 lost count on the drawn quad's ``ical`` and ``icalb``, which swung 0.26 V under 78 fF of wiring,
       so the loop, loop10 and model benches stopped there.
     - serious
     - The bias cell gives the quad 22.5 uA, so its latch tails carry 2.8 mA (div2 failure note).
     - the oscillator chain's deck at ss: div1250 every 804 to 808 ps, while designing; ``loop``, ``loop10`` and
       ``model`` at ss in CI
   * - L11
     - At ff with the drawn quad the ten-cycle run's Newton steps on vctrl overshot about threefold and diverged,
       because the two-level fit's gain was a third of the in-place slope.
     - serious
     - A step takes the slope of the last two readings where that is steeper than 0.8 of the fit's gain (loop10
       failure note).
     - unit tests of the step; ``loop10`` at ff in CI

Margins, flow, crossings and the whole IP
-----------------------------------------

The oscillator was given the reach and the temperature tracking that N1 and Q4 ask for, the logic went through
the stock OpenROAD flow, every block's shortest bench was run at the crossings of the specification's ranges
(crossings note, ``make crossings``), and the whole IP ran once on transistors from a phase step at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 24 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - M1
     - The bands reached 5.096 GHz at ss and 4.900 GHz at ff, 1 % beyond the specification's 4.95 to 5.05 GHz,
       with no varactor well or MIM bottom plate in the schematic and no room for the coil's spread beyond
       lcoil_scale. The ss overlap was 0.294.
     - serious
     - Every MIM's bottom plate loads its own node (metal3 to substrate, the kit's extraction figures), the fixed
       MIM is two halves with crossed plates, and the varactors' shared n-well loads vctrl with 47 fF. The bank is
       22 % and the varactors 26 % larger, and the fixed MIM is 520 fF.
     - ``vco`` rows band_margin_low, band_margin_high and band_overlap_margin: 4.539 to 5.489, 4.243 to 5.169 and
       4.829 to 5.853 GHz, overlap 0.390, 0.330 and 0.414, gain 105, 122 and 94 MHz/V at tt, ss and ff; ``model``
       2.35, 2.61 and 2.19 MHz with 63.2, 60.4 and 63.8 degrees, while designing
   * - M2
     - A band locked at -40 C drifted +15.7, +10.0 and +42.9 MHz at a fixed vctrl as it warmed to 125 C at tt, ss
       and ff. With 5.0 GHz half a band spacing from the cold preset frequency, ff ended 190 mV outside the vctrl
       window (N1, Q4).
     - serious
     - The varactor ladder's lower half is p-well resistor in deep n-well (tc1 3.5e-3/K) and its upper half
       xhigh poly, so the taps rise 0.15, 0.25 and 0.11 V from -40 to 125 C at tt. Each deep n-well sits at the
       top of its own p-well, because tied to vdd the kit's model failed every homotopy of the operating point
       (vco warm-drift note).
     - ``warm`` row warm_drift_margin: 181, 78 and 162 mV at tt, ss and ff, drift +2.3, -6.8 and +14.6 MHz, while
       designing
   * - M3
     - The band search decides its last step on single 256-cycle counts, each up to one count (19.5 MHz) off, so
       the band it keeps can sit up to 19.5 MHz further from 5.0 GHz than half a band spacing. With that added,
       the warmed lock point leaves 5.1, -81.9 and -32.9 mV at tt, ss and ff.
     - serious
     - Bits 3 to 1 are counted over 256 cycles. The last trial and its neighbour are counted over 1024 cycles
       each, back to back, and the nearer band is chosen on their joint count, one count off at most over 2064
       cycles. The band kept then lies at most 2.7 MHz beyond half a band spacing, and cold start grows by about
       11.5 us (band search count note).
     - ``warm`` row warm_search_margin: 156.6, 56.2 and 135.3 mV at tt, ss and ff, while designing; logic bench
       case ``cold_tt_near``, where single 256-cycle counts kept the farther band
   * - F1
     - The flow's full-adder mapping left the calibration arithmetic 2.9 ns short of the 12.8 ns ctl_clk period at
       the slow corner after clock-tree synthesis.
     - serious
     - The adders are left to synthesis (ADDER_MAP_FILE cleared) (flow adder note).
     - ``flow`` row slack_slow
   * - F2
     - With both corners loaded in one session, ctl_clk's latency mixes them, so hold repair padded the
       ``slip_pair`` crossing and broke setup by 1.05 ns at the slow corner.
     - serious
     - A multicycle hold from the two ``slip_pair`` registers, true by the RTL because they load only on the
       reference edge where ctl_clk falls, and slack taken in one session a corner (flow hold note).
     - ``flow`` rows slack_slow and slack_fast
   * - F3
     - The asynchronous inputs had a max-delay bound but no arrival, so OpenSTA left them unconstrained.
     - minor
     - A zero input delay on ref_clk with a ``-ignore_clock_latency`` bound and no hold check.
     - ``flow`` bench, ``check_setup`` in its slack logs
   * - C1
     - The quad's latch pair does not divide with ss devices, passives low, 1.71 V and 125 C (``ical`` and
       ``icalb`` within 5 mV), and with ff devices at 1.71 V and 125 C it divides at 5.0 GHz but not at 5.28 GHz,
       so the whole IP gives no phase there.
     - serious
     - None yet.
     - ``make crossings``, ``quadconv`` and ``power`` (listed)
   * - C2
     - The Q converter stops toggling at duty code 63 with ss devices at -40 C, and the duty margin at code 32 is
       -0.041 with ff devices at 1.71 V and 125 C.
     - serious
     - None yet.
     - ``make crossings``, ``quadconv`` (listed)
   * - C3
     - div2 runs free at about 4.4 GHz with its input held at the common mode with ff devices at 1.71 V and 125 C,
       so a stopped oscillator would still show fb toggling. A weaker hold pair stops the free run but loses
       division on the 0.35 V clock at the same crossing.
     - minor
     - None yet.
     - ``make crossings``, ``divider`` (listed)
   * - C4
     - mon_tap gives no stop edge on any rise-to-fall reading with ss devices at -40 C (66 of 128 mispaired), and
       the idle monitor draws 29.2 uA of leakage with ff devices at 1.71 V and 125 C.
     - serious
     - None yet.
     - ``make crossings``, ``pairing`` and ``monitor`` (listed)
   * - T1
     - The analog top ``proquad`` has no fb output, while the logic's band search, fb count and lock detection
       count fb. The integrated IP could not search its bands; every bench so far drives the logic from the model
       or holds the band.
     - serious
     - pll_top's fb leaves the block through its own two inverters, about 2 fF on the pfd's input, as the port
       ``fb`` of ``proquad`` with 20 fF of estimated route, and the benches load it with the logic's input.
     - a run of the power deck with fb saved: fb follows pll_top's fb by 150 ps, rail to rail, at tt; ``power``
       54.19 mW at tt and ``loop10`` at ss (32 edges in every period, correction share 0.54) while designing
   * - W1
     - The settling and ten-cycle runs stand in for one transistor run from a phase step to lock, which had not
       been run.
     - minor
     - ``make whole-ip`` runs the whole IP on transistors at tt from the preset with a 0.25 ns step, at 100 points
       a cycle, and stops at the first check where the last 20 reference cycles are inside 30 ps, because the
       whole 3 us would take about 6.5 CPU hours. It reached 30 ps at 704 ns and read 29.3 ps over its last 20
       cycles at 0.833 us, with the oscillator still 112.5 ppm off, and tracked the settling run within 12 ps.
     - ``make whole-ip``, run once at tt (7341 CPU s)

The monitor's third build
-------------------------

The second build missed every reading row (E1 to E5), so the monitor was designed again to the error budget of
the plan's monitor requirements (K1 to K8). Each part was built and proven alone over the 8 fixed-seed mismatch
samples at tt, ss and ff before the parts were joined, in three benches of one script
(``benches/monitor_parts.py``): ``monitor_front`` runs mon_tap, ``monitor_amplifier`` runs mon_dly with mon_ta, and
``monitor_digitizer`` runs mon_vro, each with its own loads. The part designs were written first, with their Pelgrom
arithmetic, and then built. A reviewer who had only the specification and the part designs (as they stood part way
through the build) broke them by reading and arithmetic; its cases are X1 to X19 below.

Front end
~~~~~~~~~

Each lane reaches its own preamplifier through a compensated attenuator of a fifth (24 and 6 kOhm of
res_high_po_1p41 with 40 and 60 fF of MIM), against a reference made from the same resistor lengths at four times
the width. The attenuator keeps the pair's common source nearly still, so rising and falling lane edges leave the
preamplifier through like differential transitions. The preamplifier is an nfet_01v8_lvt pair of 32/0.5 um with
400 Ohm res_high_po loads at 1.25 mA, and a 20 fF capacitor from the phase gate to the common source returns the
charge that the common source takes as it follows the gate. Behind each preamplifier a differential crossing switch
per line (the start pair swapped by chop, the stop pair by pol XOR chop) feeds two differential 4:1 multiplexers of
8 um pfets, so every preamplifier sees one multiplexer load whatever the selection. One comparator on each line
(two resistor-loaded lvt stages and a mirror-loaded stage), one inversion set by chop behind each comparator, and
three flip-flops that retime arm on the start phase's falling edge complete the cell. With en low every switch is
open and every bias is off, so the lanes keep the same capacitive load and the cell draws leakage only.

The first attempt drove the pair from a divider of a half against a three-quarter tap. Its common source followed
the higher input, rising fast through the phase device on a rising lane edge and falling only at the tail current on
a falling one, so the falling edge came 20 to 23 ps after the rising one at tt and up to 74 ps at ss, three ss
samples of eight lost start edges, and at ss, -40 C no start edge came at all. The attenuator of the second attempt
cut the systematic rise-against-fall part to 0.6 to 2.1 ps and loses no edge at any corner, but it multiplies the
pair's offset by five, so the phase-specific and rise-against-fall rows still miss (failure notes
``mon_tap-attenuator-offset`` and ``mon_tap-input-chop``).

Delay and time amplifier
~~~~~~~~~~~~~~~~~~~~~~~~

mon_dly passes each line through four inverters. The start line's second node carries a bank of 0.42/0.15 um nfet
switch and capacitor units, binary in the fine code and 56 units for the coarse bit, and the stop line carries the
bank's switch junctions as one device held off, so both lines reach mon_ta with like edges. The delay spans 54 ps at
code 0 to 187 ps at code 127 at ss and 41 to 128 ps at ff, a quarter interval plus 20 ps of path offsets either
side, in steps of 0.76 to 1.11 ps.

mon_ta is dynamic. Each input passes a precharged selection gate (chop exchanges the inputs, and zero feeds both
sides from the start line), and each of two stages has a ramp node precharged by arm, a MIM capacitor, small and
boost current sources of one 0.5/0.5 um nfet unit driven at full gate drive, and a gate of both inputs that ends
both boosts together. The earlier ramp is boosted for exactly the input difference longer, so the stage gain is a
ratio of like devices (1 + boost/small, 2.25 and 2.1 measured) and the gain is 4.7 to 4.9. The 6-bit offset trim is
a bank of 0.42/0.15 um units on the second stage's side-1 ramp, after the exchange, so it acts alike in both chop
states. bypass holds the boost off for a gain of 1. Nothing conducts between conversions.

Digitizer
~~~~~~~~~

Each edge enters a NAND2 with the reset, and a cross-coupled NOR2 pair decides the sign. Both edges then wait about
300 ps in three inverters while the arbiter settles, and pass gates set by the sign send the earlier edge to the slow
ring and the later one to the fast ring; gates of both edges in this place compressed small intervals by about
three. The rings are three stages of 112/224 um at 0.25 um, with an extra 8.7 um gate on the slow ring's first node
that sets the step (1.21, 1.47 and 1.01 ps at tt, ss and ff). Ring-only runs over the 8 seeds gave the step's
mismatch as about 1.6 % um of the period over the square root of one ring's gate area for every size tried, so four
sigma took 336 um2 of gate per ring. The first toggle of each ring divider holds its ring's edge count modulo 2, and
two TSPC flops clocked by the fast toggle end the conversion on the first fast edge that finds the slow count
unchanged, which tells lead from lag over a whole slow period. Eight TSPC toggles count slow periods, with an eighth
bit that tells a full count from reset, and the count stops at 127 with over raised.

Parts over mismatch
~~~~~~~~~~~~~~~~~~~

The figures below are the worst sample of 8 at each corner, from ``signoff sim`` of each part bench while designing
(2026-12-21, each part run alone with the other two parts left out). The CI run's figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - row
     - limit
     - tt
     - ss
     - ff
   * - monitor_front_phase_specific
     - 0.5 ps
     - 3.02
     - 6.99
     - 1.98
   * - monitor_front_rise_fall_spread
     - 1 ps
     - 5.96
     - 13.2
     - 3.80
   * - monitor_front_rise_fall_common
     - 1 ps
     - 2.07
     - 3.96
     - 2.01
   * - monitor_front_load_change
     - 0.2 ps
     - 0.028
     - 0.054
     - 0.023
   * - amp_residue
     - 1.5 ps
     - 0.51
     - 0.90
     - 0.30
   * - amp_trim_step
     - 1.5 ps
     - 0.57
     - 0.91
     - 0.38
   * - amp_trim_reach (sigma of offset over reach)
     - 0.286
     - 0.102
     - 0.104
     - 0.103
   * - amp_gain (lowest)
     - 4.5 to 5.5
     - 4.70
     - 4.77
     - 4.72
   * - amp_gain_linearity
     - 0.10
     - 0.074
     - 0.049
     - 0.074
   * - amp_latency
     - 1 ns
     - 0.639
     - 0.959
     - 0.429
   * - dly_step, dly_covers
     - 0.25 to 1.5 ps, 1
     - 0.93 to 0.96, 1
     - 1.08 to 1.11, 1
     - 0.76 to 0.79, 1
   * - digitizer_over_positive, digitizer_over_negative
     - 1
     - 1, 1
     - 0, 0 (3 and 4 samples of 8)
     - 1, 1
   * - digitizer_step_mismatch (sigma of step deviation)
     - 0.25
     - 0.198
     - 0.183
     - 0.235
   * - digitizer_lsb (mean)
     - 0.2 to 0.3 ps
     - 0.244
     - 0.294
     - 0.213
   * - digitizer_conversion_time
     - 100 ns
     - 41.9
     - 51.8
     - 33.7
   * - digitizer_missed
     - 0
     - 0
     - 0
     - 0

The front end holds its lane-load row and gives every edge at every corner, ss at -40 C included, but its
phase-specific and rise-against-fall rows miss by the preamplifier pair's offset, which the attenuator refers to the
lane five times larger. The amplifier and delay meet every row. The digitizer meets every row at tt and ff. At ss the
step's spread over the samples (0.27 ps sigma at a mean of 1.47 ps) carries full scale past the 200 ps that
plus and minus 40 ps give at its input. A count pulse cut short by a late end decision at ss was mended (X4). Run the same way on the second
build's mon_vro, the digitizer bench read 3 sign errors in every sample, over_pos and over_neg 0 in every sample and
a negative step in 4 samples of 8 at every corner, so its rows fail the design that E4 and E5 describe.

Review of the third build
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - X1
     - At ss the slow ring starts about 15 ps (3.1 ps at the amplifier's input) after the fast one. Before the null
       both chop states sit on the amplifier's offset and (r0 - r1)/2 cancels the late start, but after the null
       they straddle zero, the late start comes off every magnitude, and a 2 ps error reads 0.
     - serious
     - None yet: the two rings' start paths are not matched, so the zero moves with the corner (-2.5 ps reads 1 to 11 and +1.2 ps reads 0 to 7 at ss).
     - ``monitor`` figures ``monitor.read_error_ps`` and the duty figures; ``monitor_digitizer`` conversions at
       +1.2 and -2.5 ps
   * - X2
     - A duty error shared by all four phases (every high time 194 ps) reads -6 ps plus the front end's
       rise-against-fall delay in both chop states, because that delay arises ahead of the chop. At 2.1 ps
       systematic plus 3 sigma of 1 ps it is 5.1 ps against the 3 ps of the duty row.
     - serious
     - None yet. The second attempt holds the systematic part to 0.6 to 2.1 ps; the per-phase part is the pair's
       offset, which an input chop would cancel (failure note ``mon_tap-input-chop``).
     - ``monitor_front`` rows monitor_front_rise_fall_spread and monitor_front_rise_fall_common; ``monitor`` rows
       monitor_duty_chop0 and monitor_duty_chop1
   * - X3
     - The front-end pair's offset, 0.43 to 0.55 ps sigma a phase after the attenuator, is not chopped and is not
       removed by the mean of four, so a quarter reading carries 1.8 to 2.3 ps at 3 sigma against the 2 ps row.
     - serious
     - None yet: the input chop of X2.
     - ``monitor_front`` row monitor_front_phase_specific
   * - X4
     - At ss one -2.5 ps conversion ended with count0 at 1.12 V and neither done nor over: the end decision takes
       about 640 ps from the fast edge, more than the counter's 584 ps, and cut a count pulse short.
     - serious
     - The end decision passes a flop clocked on the slow clock's fall, and the count moves on its rise, so the count gate changes only while it is shut. No conversion was missed over 8 samples at tt, ss and ff, and 4 at ss, -40 C.
     - ``monitor_digitizer`` row digitizer_missed; ``monitor`` row monitor_missed
   * - X5
     - The front end's comparator stages carry 1 mA in 1.8 kOhm and 2 mA in 1.1 kOhm, more drop than 1.71 V
       allows, so their delay at ss, 125 C reaches the lane period and sets the 2.1 ps systematic
       rise-against-fall part there.
     - serious
     - None yet. Each stage's current times load is to be held near 0.5 V, as in the preamplifier.
     - ``monitor_front`` row monitor_front_rise_fall_common at ss
   * - X6
     - The attenuator's ratio term (0.16 ps sigma) alone is over K1's 0.15 ps share, so even a chopped pair leaves
       0.50 ps at 3 sigma.
     - minor
     - None yet: the attenuator resistors need four times the area.
     - ``monitor_front`` row monitor_front_phase_specific
   * - X7
     - The front end's arithmetic took A_VT over the square root of one device's area for the pair, the
       amplifier's over the pair (a factor of root 2), which moves the front-end estimate to 0.57 to 0.76 ps.
     - minor
     - The pair's offset is taken as A_VT times root 2 over the root of one device's area from here on; the
       simulated spread over the 8 samples is what the rows judge.
     - ``monitor_front`` rows
   * - X8
     - The amplifier holds gain over plus and minus 25 ps, while the digitizer's full scale is 26.8 to 39 ps at
       the amplifier's input, so inputs between read low with no over.
     - minor
     - None yet.
     - ``monitor`` rows monitor_over_range_high and monitor_over_range_low
   * - X9
     - The digitizer bench's LSB divided the step by 5, not by the measured gain: 0.304 ps at ss with 4.83.
     - minor
     - None yet: the bench divides by the nominal 5; the whole-monitor bench reads the gain itself.
     - ``monitor_digitizer`` row digitizer_lsb; ``monitor`` figure ``monitor.lsb_ps``
   * - X10
     - A reading at full scale in one chop state and inside the range in the other gives (r0 - r1)/2 about 0.9 ps
       short, and the mean of four spreads that over the other readings with no flag.
     - minor
     - The calibration's U3 rules take such a reading as over range with its sign; the logic is the next part of
       the work.
     - logic bench case with a reading over range in one chop state (not built yet)
   * - X11
     - How the chop states are combined was not stated, and a plain mean of signed readings gives the offset.
     - minor
     - A reading is (r0 - r1)/2 of signed counts, as the ``monitor`` bench and the plan take it.
     - ``monitor`` bench readings
   * - X12
     - Rise-to-fall readings nulled against their own mean cannot see a duty error shared by all four phases.
     - minor
     - They are nulled against the rise-to-rise mean of the same chop state.
     - ``monitor`` rows monitor_duty_chop0 and monitor_duty_chop1
   * - X13
     - The gain read by one delay step reads 0 or 1 count bypassed and 3 or 4 amplified, so the gain comes out as 3,
       4 or undefined.
     - minor
     - The monitor bench reads the gain over a span of delay codes, not one step.
     - ``monitor`` figure ``monitor.gain``
   * - X14
     - mon_dly's code 63 selects 63 units and code 64 selects 56, so the delay falls by 5 to 7 ps there and a dither
       of one code moves +1 and -7 units.
     - minor
     - None yet: the calibration's search must know the coarse bit, or the codes must be remapped.
     - ``monitor_amplifier`` figures for codes 63 and 64
   * - X15
     - The offset null has no place in the logic yet, and a trim left at code 0 is 12.8 to 28.8 ps off, beyond the
       full scale at ff.
     - minor
     - The benches reset the trim to code 32 and search the null first (U1); the logic is the next part of the
       work.
     - ``monitor_amplifier`` rows amp_residue and amp_trim_step
   * - X16
     - The parts benches take about 70 CPU minutes over the three corners, and the monitor holds 792 devices against
       about 450, drawing 49 mA while it converts.
     - minor
     - None yet, and listed as cpu-budget. Most of it is the two saturating conversions, 128 slow periods each on about 800 devices.
     - the CPU table that CI prints; ``monitor`` row monitor_devices
   * - X17
     - The ring dividers divide by 16, 198 to 245 MHz against the 78.125 MHz logic clock, which needs about 128.
     - minor
     - None yet.
     - none yet
   * - X18
     - The front end's results at ss, -40 C were not in the design when it was read, so the falling stop edge there
       could not be checked.
     - minor
     - The second attempt gives every edge at ss, -40 C in every sample (phase-specific 1.18 to 4.70 ps).
     - ``signoff sim signoff/proquad.toml monitor_front --corner ss --at temp=-40 --samples 8``, while designing
   * - X19
     - The amplifier and digitizer were not run at the crossings (ss cold, ff hot at low supply).
     - minor
     - None yet.
     - ``make crossings``, not run on the third build

The earlier monitor findings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The review of the drawn quad, the second monitor and the calibration found these cases in the monitor. Their fixes
are the third build's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - E1
     - The start and stop comparators swapped roles between rise-to-rise and rise-to-fall readings and the chop
       acted after the taps, so the equal-duty case read 23.9, 39.9 and 5.9 ps off at tt, ss and ff.
     - serious
     - Fixed start and stop lines, pol by a crossing switch behind each preamplifier, and one inversion behind
       each comparator set by the chop (K2, K3). The rise-against-fall rows of the front end still miss by the
       pair's offset.
     - ``monitor_front`` rows monitor_front_rise_fall_spread and monitor_front_rise_fall_common; ``monitor`` rows
       monitor_duty_chop0 and monitor_duty_chop1
   * - E2
     - Each phase had its own four-stage buffer of small devices, about 1.8 ps at 3 sigma by arithmetic and 16 to
       41 ps of spread across selections.
     - serious
     - One preamplifier per phase behind an attenuator (K1). Its phase-specific part is still 0.6 to 7 ps, set by
       the pair's offset times the attenuation.
     - ``monitor_front`` row monitor_front_phase_specific over 8 samples at tt, ss and ff
   * - E3
     - The amplifier's offset under mismatch (37, 63 and 22 ps sigma at its output) was larger than the
       digitizer's window, and the delay code acted before the chop.
     - serious
     - A 6-bit offset trim after the chop exchange, nulled first on the sign with zero = 1 (K4, U1). Offset sigma
       is now 1.7, 2.7 and 1.1 ps at the input, the reach 16.1, 25.3 and 10.5 ps, the residue 0.9 ps or less.
     - ``monitor_amplifier`` rows amp_residue, amp_trim_step and amp_trim_reach at tt, ss and ff
   * - E4
     - The vernier step (1.1 ps) was 0.7 sigma of the rings' period mismatch, so in 3 of 8 samples the fast ring
       was slower and conversions never ended.
     - serious
     - Rings of 112/224 um at 0.25 um, the step at about 5 sigma of its mismatch at every corner (K6).
     - ``monitor_digitizer`` rows digitizer_step_positive and digitizer_step_mismatch
   * - E5
     - The coincidence detector told lead from lag only within half a slow period and over-range had one side, so
       negative inputs wrapped and over_neg read 0.
     - serious
     - An arbiter for the sign, magnitude only in the vernier, coincidence over a whole slow period, and a
       saturating 7-bit count with over (K6). At ss the step's spread still keeps plus and minus 40 ps from
       saturating in some samples.
     - ``monitor_digitizer`` rows digitizer_over_positive, digitizer_over_negative and digitizer_sign_errors;
       ``monitor`` rows monitor_over_range_high and monitor_over_range_low
   * - P2
     - With every transition inverted after the preamplifiers in chop state 1, the amplifier saw falling edges
       with another offset, so one null could not serve both states.
     - serious
     - The restoring inversion behind each comparator gives the delay and amplifier rising edges in both states,
       and the trim sits after the exchange, so one null serves both; its step is 0.38 to 0.91 ps.
     - ``monitor_amplifier`` rows amp_residue and amp_trim_step at tt, ss and ff
   * - P5
     - The monitor bench's saturating conversions and sixteen readings were estimated at 6.6 to 9.2 CPU minutes a
       corner against 5, and the budgets lacked the lane-load change and a scaled rise-against-fall term.
     - minor
     - Over-range in one chop state each and readings of about 10 counts. The third build's 802 devices still put
       the bench at about 25 CPU minutes a corner (listed as cpu-budget). The lane-load change is its own row and
       holds at 0.05 ps or less.
     - the CPU table that CI prints; ``monitor_front`` row monitor_front_load_change

Plan changes
------------

Each change below was forced by a measured figure, or by a case above, and names the run that showed it.

- quad gives div2 a CML pair, ``ical`` and ``icalb``, in place of the plan's ``ical`` and ``qcal``. The Q side's
  matched load is a dummy inside the cell.
- div2 runs at 1.0 mA, not 2 mA. Its clock pair is held at W = 3 um to keep the quad's loads equal, and at 0.4 to
  0.5 mA a latch that size lost count at ss (``divider`` bench, ss, noted in the div2 failure note). tspc8 takes
  48 uA against 0.5 mA.
- The oscillator covers 4.54 to 5.49 GHz at tt, 4.24 to 5.17 GHz at ss and 4.83 to 5.85 GHz at ff, with a gain of
  105, 122 and 94 MHz/V at 5.0 GHz, so the bandwidth is 2.35, 2.61 and 2.19 MHz against the plan's 2.1 MHz (M1,
  ``vco`` and ``model`` benches, CI run of 2026-12-21 03:12 UTC).
- The varactor ladder is p-well resistor in deep n-well under xhigh poly, not a plain poly divider, so its taps rise
  with temperature (M2).
- fb leaves the analog top through its own buffer as port ``fb`` for the logic (T1).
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
- The pfd's up half takes its reset through 1.5 um of res_high_po, so the up pulse ends about 30 ps after dn's.
  At equal widths the pump drew about 8 fC more through dn than it delivered through up each cycle, which set
  +19.5 to +25.7 ps of static offset (``pfdcp`` bench, D10).
- The skew trim moves its phase's rising edge (a higher code later) and the duty trim its falling edge, each with a
  smaller opposite move of the other edge (``quadconv`` bench, codes 0, 32 and 63). spacing_cal follows this.
- The quad draws about 16 mA against the plan's 14 mA, from the larger converter input stage (D16) and the div2
  copy on Q and Qb (D15). Power at tt is 52.2 mW (``power`` bench while designing).
- The loop model scales the pump's DC up and dn currents by the mean of their pulse-to-DC ratios, because in
  250 ps pulses the pump delivers 3 to 9 % more charge than its DC current. With DC currents alone the model
  disagreed with the settling run by 24.6 % at tt (``model`` and ``loop`` benches while designing).
- The monitor's reference and bias follow mon_en, not arm (V2), and its ring dividers stop while mon_rst is high,
  so the logic reads the ring counts before it resets the digitizer.
- The quad takes 22.5 uA from the bias cell, not 20 uA, so that div2 counts at ss on the drawn quad (L10).
- Every proquad bench that uses the quad simulates its extracted netlist with parallel fingers folded (L4), and
  the quad's schematic carries no wire loads. div2, which is not drawn, carries 11 fF of estimated wiring on each
  clock input, as its drawn copy in the quad shows (L1).
- The reference spur is computed with the oscillator gain taken as the plan's 105 MHz/V plus 25 % (131 MHz/V), an
  upper bound, because the pfdcp bench does not search the bands for the lock point.
- The band search counts bits 3 and 2 over 256 reference cycles, not 128, and counts the last trial and its
  neighbour back to back over 1024 cycles each, keeping the slower band when their joint count is above target.
  Separate 1024-cycle counts left 38.6 mV of the 50 mV warm search margin at ss, and a trial misjudged on a
  128-cycle count (up to 39 MHz) ends the search on the wrong band, which the neighbour check cannot mend. Cold
  start takes 22.5 us against the budget's 21.5 (``warm`` and ``model`` benches, signoff sim while designing).
- The monitor holds 815 devices against about 450 (mon_tap 297, mon_ta 95, mon_dly 32, mon_vro 391), and mon_tap
  puts a compensated attenuator of a fifth ahead of each preamplifier, which the plan does not have, because an
  nfet pair driven from the full lane swing made the falling edge 20 to 74 ps later than the rising one (front-end
  failure notes).
