# Loop model parameters

`pll_model` reads its parameters from the file named by `+model_params=FILE`. Each line holds one key and one
number in SI units, separated by blanks. Blank lines and lines starting with `#` are skipped. The model stops
with an error on a missing, unknown, repeated or unparsable key, so every key below must be present exactly once.
The model bench (`make model CORNER=tt`) writes `model_params.txt` in its run folder, measured on the block
netlists of that corner.

| key | unit | meaning | measured by |
|---|---|---|---|
| `ref_frequency` | Hz | reference, must be 156.25e6 | fixed |
| `ratio` | | feedback division, must be 32 | fixed |
| `bands` | | oscillator bands, must be 16 | fixed |
| `vdd` | V | supply of the corner | corner |
| `pfd_reset_width` | s | up and dn both high after the later edge (aligned edges, up pulse at vdd/2) | pulse run |
| `pfd_sample_delay` | s | from the rise of up or dn to the lock sampler's clock | pulse run |
| `pfd_flag_delay` | s | from the reference edge to the phase_slip register's output | pulse run |
| `pump_vctrl0` to `pump_vctrl12` | V | pump table points, rising | fixed grid, 0 to vdd |
| `pump_up0` to `pump_up12` | A | current into vctrl with up alone on | pump DC sweep, scaled by the pulse run |
| `pump_dn0` to `pump_dn12` | A | current out of vctrl with dn alone on | pump DC sweep, scaled by the pulse run |
| `pump_idle` | A | current into vctrl with both switches off, at the preset level | pump DC point |
| `preset_level` | V | vctrl held by the preset | pump DC points |
| `preset_resistance` | Ohm | source resistance of the preset | pump DC points |
| `r1`, `c1`, `c2` | Ohm, F | filter parts | filter AC sweep |
| `c_pin` | F | vctrl load outside the filter: pump, window comparators, preset switch, varactor bias, wire | AC sweep without the filter |
| `window_low`, `window_high` | V | vctrl below or above which vc_low or vc_high is raised | pump DC sweep |
| `band_freq0` to `band_freq15` | Hz | oscillator frequency of each band at `osc_vmid` | oscillator in place |
| `osc_band` | | band of the fitted curve | band search on the table |
| `osc_f0`, `osc_kv1`, `osc_kv2`, `osc_vmid` | Hz, Hz/V, Hz/V2, V | f = f0 + kv1 (v - vmid) + kv2 (v - vmid)^2 on `osc_band` | oscillator in place |
| `div_delay` | s | from the oscillator's phase passing a multiple of 32 to the fb edge | dividers in place |

The pulse run drives the pfd into the pump and filter for five reference cycles: aligned edges, fb 250 ps
late, fb 250 ps early, aligned again, and fb 2.5 ns late, which the lock sampler must flag. The charge into
the filter in the 250 ps cycles, less that of the aligned cycles, gives the up and dn currents as the pfd's
pulses switch the pump. They come out a few percent above the DC sweep at the preset level, the up side more
than the dn side. Both tables are scaled by the mean of the two ratios. Without that the model's acquisition
from a 250 ps step runs slower than the transistor pump's. A separate ratio for each side would also act in the
reset overlap, where it would set a static offset at lock that the transistor loop does not have.

## Equations

Between events the model integrates, in Heun steps of at most 5 ps:

- C1 dvz/dt = (vctrl - vz) / R1
- (C2 + Cpin) dvctrl/dt = i_pump + i_preset - (vctrl - vz) / R1
- i_pump = up Iup(vctrl) - dn Idn(vctrl), or `pump_idle` with both off, and 0 under preset or with en low
- i_preset = (preset_level - vctrl) / preset_resistance under preset
- f = (f0 + kv1 (vctrl - vmid) + kv2 (vctrl - vmid)^2) band_freq[band] / band_freq[osc_band], and 0 with en low
- dtheta/dt = f / 32, with fb rising `div_delay` after theta passes an integer and falling after each half

The pfd raises up on the reference edge and dn on the fb edge, and clears both `pfd_reset_width` after the
later of the two. The lock sampler takes up at `pfd_sample_delay` after its rise on the reference edge and dn
likewise after the fb edge, and their OR is registered at `pfd_flag_delay` after the reference edge as
phase_slip. The window comparators compare vctrl with `window_low` and `window_high` after every step.

## Variables for benches

| variable | unit | meaning |
|---|---|---|
| `vctrl`, `vz` | V | filter states |
| `f_osc` | Hz | oscillator frequency |
| `theta` | fb cycles | oscillator phase / 32 |
| `i_pump` | A | pump current into vctrl |
| `phase_error` | s | fb edge minus reference edge, at the last pfd reset |
| `up`, `dn` | | pfd outputs |
| `fb_edges` | | fb rising edges so far |

A bench that must start from a known phase calls `start_phase(t)` at time 0, which places the first fb rising
edge at t seconds. That edge must fall within the first half fb cycle.

## Bench figures

The model bench (`benches/model.py`) measures the parameters at its corner, writes the file and prints:

| figure | how it is made |
|---|---|
| `bandwidth_mhz` | -3 dB frequency of G / (1 + G), G = Icp Kvco Z(s) / (32 s), with Icp the mean of the up and dn currents and Kvco the curve's slope at the lock point, Z from R1, C1 and C2 + Cpin |
| `phase_margin_deg` | 180 degrees plus the phase of G where abs(G) = 1 |
| `step_gap_pct` | largest gap between the model's response to a 25 ps reference step from lock and the linear loop's, in % of the step; the bench fails above 10 % |
| `cold_lock_us` | reset release to `lock` with the logic's RTL (rtl/proquad_ctl.sv) driving en, preset and band; the loop must end within 30 ps with no loss of lock, else no figure |
| `jitter_ps` | the noise budget's estimate at tt, from the same loop parameters |

The settling run of the `loop` bench calls `model.compare.agreement`, which runs the model from the same
preset vctrl, first reference and fb edges and band, and prints `model_error_pct`, the largest difference
between the two runs' fb-minus-ref errors at each reference edge as a share of the 0.25 ns step. It writes both
trajectories to `model_agreement.txt` in the run folder.
