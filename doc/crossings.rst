Crossings
=========

The locked corners pair slow devices with the hot end and fast devices with the cold end, and the passives follow
the devices. The specification's ranges (1.71 to 1.89 V, -40 to 125 C) allow other pairings, so we ran each
block's shortest bench once at four of them, outside CI. The coil takes the lcoil_scale of the locked corner with
the same devices.

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - supply
     - temperature
     - res and cap
     - lcoil_scale
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
     - 1.03
   * - ff_hot_low
     - ff
     - 1.71 V
     - 125 C
     - low
     - 0.97
   * - ff_passive_high
     - ff
     - 1.89 V
     - -40 C
     - high
     - 0.97
   * - ss_passive_low
     - ss
     - 1.71 V
     - 125 C
     - low
     - 1.03

How they are run
----------------

``crossings/crossings.toml`` includes ``signoff/proquad.toml`` and adds these four corners and nothing else, so
every bench, cell and row is the one that CI runs. It stays out of ``signoff/`` because CI runs every configuration
there whole. ``make crossings`` runs the set, one bench after another, and fails if a bench fails or a row is
missed or not measured. Each run is left in ``build/crossings/BENCH/spec/BENCH/CROSSING``.

The first two crossings can also be reached on ``signoff/proquad.toml`` itself, as the ss or ff corner with
``--at temp=...`` and ``--at vdd=...``. The pfd bench run that way at ff with 125 C and 1.71 V printed the same
figures as at ff_hot_low.

Results
-------

Each cell gives the figures that the bench's rows judge, and whether they meet the row. The limits are those of
the locked rows and of the project's rows in ``signoff/proquad.toml``, and quad_spacing_mid is the drawn quad's
own row (``signoff/quad.toml``). Every figure is from the schematic netlists with estimated wire loads, except the
quad, which is its extraction with parallel fingers folded.

.. list-table::
   :header-rows: 1
   :widths: 12 20 17 17 17 17

   * - block (bench)
     - rows
     - ss_cold
     - ff_hot_low
     - ff_passive_high
     - ss_passive_low
   * - pfd (``pfd``)
     - slip_flag_in_lock, slip_flag_late, slip_flag_early, slip_flag_early_3ns, slip_flag_late_3ns
     - pass
     - pass
     - pass
     - pass
   * - cp (``cp``)
     - pump_icp_r1 (2.7 to 3.3 V) and the four window flags
     - 2.703 V, flags right, pass
     - 2.896 V, flags right, pass
     - 3.143 V, flags right, pass
     - 2.827 V, flags right, pass
   * - pfd, cp and lf with the bias (``pfdcp``)
     - reference_spur (at most -40 dBc)
     - -80.7 dBc, pass
     - -77.4 dBc, pass
     - -88.2 dBc, pass
     - -79.9 dBc, pass
   * - div2 and tspc8 (``divider``)
     - divider_ratio and divider_fb_fast (15.99 to 16.01), divider_idle_out and divider_idle_fb (no edge)
     - 16.00 and 16.00, no edge, pass
     - 16.00 and 16.00, pass. 44 edges of div2 and 6 of fb with the input held, **miss**
     - 16.00 and 16.00, pass. 38 and 5 edges, **miss**
     - 16.00 and 16.00, no edge, pass
   * - quad and converters (``quadconv``)
     - quad_skew_lsb (at most 0.4 ps), quad_duty_range_margin (at least 0.333), quad_spacing_mid (at most 2 ps)
     - **no value** for either row, because the Q converter stops toggling at duty code 63. Printed 0.118 ps
       and 0.67 ps
     - 0.048 ps, pass. Margin -0.041, **miss** (duty near 41 % at code 32). 0.69 ps, pass
     - 0.066 ps, pass. Margin 0.448, pass. 1.17 ps, pass
     - **no value**, because the latch pair does not divide
   * - mon_tap (``pairing``)
     - monitor_pairing (no mispaired reading)
     - 66 of 128, **miss**
     - 0, pass
     - 0, pass
     - 5 of 128, **miss**
   * - monitor (``monitor``)
     - monitor_idle (at most 5 uA), monitor_idle_outputs, monitor_missed, monitor_conversion (at most 100 ns),
       monitor_latency (at most 1 ns), and the rows that miss at the locked corners too
     - **bench stopped**, because the stop line never rises on the first rise-to-fall reading
     - idle 29.2 uA, **miss**. Idle outputs 0, missed 0, conversion 31.8 ns, latency 0.52 ns, pass
     - idle 0.011 uA, idle outputs 0, missed 0, conversion 27.9 ns, latency 0.70 ns, pass
     - idle 0.80 uA and idle outputs 0, pass. 4 conversions missed, **miss**. No conversion or latency figure
   * - every block with the bias (``power``)
     - power (at most 70 mW, set at typical only)
     - 43.6 mW
     - 42.0 mW, with the quad standing still
     - 63.4 mW
     - 34.6 mW, with the quad standing still
   * - vco, coil and vcobuf (``vco``)
     - band_coverage_low (at most 4.95 GHz), band_coverage_high (at least 5.05 GHz), band_overlap (at least
       0.25 band), and the project's margin rows band_margin_low (at most 4.85 GHz), band_margin_high (at least
       5.15 GHz) and band_overlap_margin (at least 0.3 band)
     - 4.267 to 5.183 GHz, overlap 0.339, pass
     - 4.850 to 5.815 GHz, overlap 0.354, pass. band_margin_low 4.85008 GHz, **miss** by 0.08 MHz
     - 4.380 to 5.380 GHz, overlap 0.393, pass
     - 4.707 to 5.622 GHz, overlap 0.357, pass

The monitor rows that already miss at tt, ss and ff miss here too. At ff_hot_low and ff_passive_high the monitor
read duty errors of 3.7 and 8.7 ps in chop state 0 and 5.7 and 7.7 ps in chop state 1 (at most 1 ps), a fall-rise
offset of -2.1 and 10.2 ps (within 1 ps), no over-range flag at plus or minus 40 ps, and 590 devices (at most
450). At ss_passive_low it read 38.1 ps of duty error in chop state 0 and stopped printing after it.

Misses
------

- **div2 runs free at the fast crossings.** With its input held at the common mode, div2's output toggles at about
  4.4 GHz at ff_hot_low and 3.8 GHz at ff_passive_high, and fb follows now and then. At the balanced input each
  latch has half its tail in the hold pair, and where that pair's loop gain is above one, the two latches in a ring
  oscillate whatever the track pair's gain. Narrowing the track pair from 6 to 4 um in a copy of the divider deck
  left the count unchanged, which fits, and widening the hold pair to 8 or 10 um only slowed the free run.
  Narrowing the hold pair to 4 or 3 um stopped the free run, but div2 then stopped dividing on a 0.35 V clock at
  ff_hot_low, while it must divide on the 0.26 to 0.30 V that the drawn quad gives at ss. A low-Vt device on the
  hold side of the clock pair stopped it at ff_passive_high only. We made no change to div2. A stopped oscillator
  whose quad rests at the common mode would show fb toggling.
- **The quad's latch pair does not divide at ss_passive_low.** With the testbench clock at its full 0.44 V, a copy
  of the quadconv deck at this crossing showed ical and icalb within 5 mV of each other (near 1.53 V) from 8 to 14
  ns, no edge on i, and 10.1 mA of supply against 15.8 mA at ss_cold.
- **The quad stands still in the whole IP at ff_hot_low.** A copy of the power deck at this crossing showed the
  oscillator at 5.28 GHz with 2.1 V peak to peak across the tank and 0.75 V across vcobuf's outputs, while ical and
  icalb moved by only 0.09 V and every phase stayed at 0 V. The quadconv bench's pulse clock gives the same
  picture. At 5.0 GHz the quad divides at this crossing, and in a copy of that deck at 5.28 GHz ical and icalb
  stayed within 0.07 V of each other and i stayed low. The quad's latch pair at ff_hot_low has its highest input
  frequency between these two, while the oscillator's bands reach 5.81 GHz there.
- **A converter stops at duty code 63 at ss_cold.** In the quadconv window with the Q duty trim at code 63, q gives
  no edge, so the duty reach and both rows are void. The failure note on div2's swing on the drawn quad saw the
  same stop at ss with the quad biased at 25 uA.
- **Duty at ff_hot_low.** Every phase's duty is 40.9 to 41.3 % at code 32 (-34.7 ps of high time), and the margin
  is -0.041. The bench takes its ss mismatch figure (20.7 ps) whenever the supply is below 1.75 V, and it takes it
  here too. With the tt and ff figure (9.6 ps) the margin would be 0.17, still short.
- **Pairing at ss_cold.** The stop line stays at 0 V in every one of the 64 rise-to-fall readings (pol high), while
  the start line rises each time. Two rise-to-rise readings mispair as well. The monitor bench stops for the same
  reason on its first rise-to-fall probe.
- **Monitor idle current at ff_hot_low.** With mon_en low and mon_rst high the monitor draws 29.2 uA, against 0.80
  uA at ss_passive_low (also 125 C) and 0.011 uA at ff_passive_high. An operating point of the bench's idle state
  at this crossing, with each cell on its own supply source, put 25.2 uA in mon_tap, 4.4 uA in mon_vro, 1.2 uA in
  mon_ta and 0.5 uA in mon_dly. In mon_tap the last inverter of each of the four phase buffers (nfet 16 um and pfet
  32 um at 0.15 um) passes 3.3 uA through its off device, 13.3 uA for the four, and each of the two comparators'
  output mirrors passes 2.3 uA. The buffers' share is subthreshold leakage of devices that are off, not a bias left
  on.

Runs
----

Every bench ran on 2026-12-21 with one command of this form, one simulation at a time (two for vco, with
``-j 2``), on a machine shared with
other runs (its load stood near 20 on 8 cores, so the times run high):

.. code-block:: sh

   signoff sim -j 1 crossings/crossings.toml BENCH \
       --corner ss_cold,ff_hot_low,ff_passive_high,ss_passive_low --out build/crossings/BENCH

.. list-table::
   :header-rows: 1

   * - bench
     - started (UTC)
     - seconds at ss_cold, ff_hot_low, ff_passive_high, ss_passive_low
   * - pfd
     - 00:40
     - 6, 8, 8, 7 (ngspice analysis time)
   * - cp
     - 00:43
     - 15, 13, 14, 13 (ngspice analysis time)
   * - divider
     - 00:44
     - 51, 123, 130, 76 (ngspice analysis time)
   * - quadconv
     - 00:50
     - 109, 57, 151, 89 (ngspice analysis time)
   * - pfdcp
     - 00:57
     - 75, 98, 71, 94 (cpu_s)
   * - pairing
     - 01:08
     - 69, 90, 90, 82 (cpu_s)
   * - monitor
     - 00:40
     - 75 until it stopped, 941, 718, 913 (cpu_s)
   * - power
     - 01:30
     - 194, 179, 371, 200 (ngspice analysis time)
   * - vco
     - 02:45
     - 241, 207, 291, 239 (cpu_s)

The quadconv runs used the extraction with md5 aa86eb976a8407fe43f4fa6fdc358ac8, and the vco runs used
``spice/vco.sp`` with md5 c27853cc47eb34a71391d172d09e14e4, the committed oscillator. The pfdcp and power runs
carry the oscillator too, and they ran while ``spice/vco.sp`` was being widened, so their oscillator is an earlier
version than the committed one and they have not been rerun. The copies of the divider, quadconv, power and monitor
decks named under Misses were run in a scratch folder outside the project, at the crossings named there, and are
not benches of the project.
