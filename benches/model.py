#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.loop import OSC_STEP, Loop  # noqa: E402
from measure import waveform  # noqa: E402
from measure.spice import Corner, SimulationError  # noqa: E402
from measure.report import cpu_seconds, print_figures  # noqa: E402
from model import fit, params, sim  # noqa: E402
from model.blocks import MeasureFailure  # noqa: E402
from model.linear import LinearLoop  # noqa: E402

TREF = sim.TREF
SMALL_STEP = 25e-12       # a tenth of the settling run's step, well inside the pump's linear range
STEP_AT = 320             # reference edges of settling before the step, 2 us
STEP_SPAN = 3e-6
STEP_GAP = 10.0           # % of the step, model against the linear loop
COLD_STOP = 40e-6
LOCKED_ERROR = 30e-12     # phase error at the end of the cold start


def linear_loop(values):
    vlock, kvco = params.lock_point(values)
    icp = params.pump_current(values, vlock)
    return vlock, LinearLoop(icp, kvco, values["r1"], values["c1"], values["c2"] + values["c_pin"])


def step_gap(corner, binary, path, values, vlock, linear):
    """Largest gap between the model's response to a small reference step and the linear loop's, in % of the step."""
    ref_first = 2e-9
    log = sim.run(binary, corner.folder, "small_step", path.name, mode="step", band=values["osc_band"], vstart=vlock,
                  ref_first=ref_first, fb_first=ref_first + 1e-12, step=SMALL_STEP, step_at=STEP_AT,
                  stop=ref_first + STEP_AT * TREF + STEP_SPAN)
    ref, errors = sim.edge_errors(log["ref"][:, 0], log["fb"][:, 0])
    t_step = ref_first + STEP_AT * TREF + SMALL_STEP
    before = errors[(ref < t_step - TREF / 2) & (ref > t_step - 21 * TREF)]
    after = ref > t_step - TREF / 2
    if len(before) < 20 or np.count_nonzero(after) < 0.9 * STEP_SPAN / TREF:
        raise sim.ModelError("the small-step run lost fb edges around the step")
    # the reference moves later, so fb minus ref falls by the step and recovers
    predicted = -SMALL_STEP * linear.step_response(ref[after] - t_step)
    gap = np.max(np.abs(errors[after] - np.mean(before) - predicted))
    np.savetxt(corner.folder / "small_step.txt", np.column_stack([ref[after], errors[after] - np.mean(before), predicted]),
               header="reference edge (s), model fb - ref change (s), linear loop (s)")
    return 100 * gap / SMALL_STEP


def cold_start(corner, binary, path):
    """Reset release to lock with the logic driving en, preset and band; the loop must really be locked."""
    log = sim.run(binary, corner.folder, "cold", path.name, mode="cold", ref_first=2e-9, stop=COLD_STOP)
    if "release" not in log:
        raise sim.ModelError("the cold run never released reset")
    release = log["release"][0, 0]
    if "lock" not in log:
        raise sim.ModelError(f"the logic did not report lock within {(COLD_STOP - release) * 1e6:.0f} us of reset")
    locked = log["lock"][0, 0]
    if "unlock" in log and np.any(log["unlock"][:, 0] > locked):
        raise sim.ModelError(f"lock fell again at {log['unlock'][0, 0] * 1e6:.2f} us")
    ref, errors = sim.edge_errors(log["ref"][:, 0], log["fb"][:, 0])
    late = errors[ref > COLD_STOP - 20 * TREF]
    if len(late) < 19 or np.max(np.abs(late)) > LOCKED_ERROR:
        raise sim.ModelError(f"lock is reported but the phase error ends at {np.max(np.abs(late)) * 1e12:.0f} ps")
    corner.note(f"model: cold start locks on band {int(log['lock'][0, 1])} at vctrl {log['lock'][0, 2]:.3f} V")
    return (locked - release) * 1e6


def jitter(corner, values, vlock, linear):
    try:
        from budget import estimate
    except ImportError as error:
        raise sim.ModelError(f"the noise budget has no estimate(corner, loop): {error}") from None
    loop = {"icp_a": linear.icp, "r1_ohm": values["r1"], "c1_f": values["c1"], "c2_f": values["c2"], "cpin_f": values["c_pin"],
            "kvco_hz_per_v": linear.kvco, "band": values["osc_band"], "vctrl_v": vlock, "n": params.RATIO,
            "fref_hz": params.REF_FREQUENCY}
    # The budget is another block's code, so any failure in it is reported as a missing figure.
    try:
        figures = estimate(corner, loop)
        value = float(figures["jitter_ps"])
    except Exception as error:
        raise sim.ModelError(f"the noise budget failed: {type(error).__name__}: {error}") from None
    if not np.isfinite(value) or value <= 0:
        raise sim.ModelError(f"the noise budget gave jitter {value!r}")
    corner.note("model: noise budget " + ", ".join(f"{name} {figure:.4g}" for name, figure in figures.items()
                                                   if isinstance(figure, (int, float))))
    return value


def main():
    corner = Corner()
    figures = {}
    missing = []
    try:
        # The curve is read at 50 points a cycle. It reads about 0.1 % slow, which moves the lock point some
        # 60 mV and the loop's figures by about 1 % at most.
        loop = Loop(corner, largest=2 * OSC_STEP)
        table, band, osc, dividers = fit.oscillator(corner, loop)
        values = fit.loop_params(corner, table, band, osc, dividers)
        path = corner.folder / "model_params.txt"
        params.write(path, values)

        vlock, linear = linear_loop(values)
        figures["bandwidth_mhz"] = linear.bandwidth() / 1e6
        figures["phase_margin_deg"] = linear.phase_margin()
        figures.update({
            "icp_ua": linear.icp * 1e6, "kvco_mhz_per_v": linear.kvco / 1e6, "vlock_v": vlock, "band": band,
            "r1_kohm": values["r1"] / 1e3, "c1_pf": values["c1"] * 1e12, "c2_pf": values["c2"] * 1e12,
            "cpin_pf": values["c_pin"] * 1e12, "reset_width_ps": values["pfd_reset_width"] * 1e12,
        })

        binary = sim.build(corner.folder, logic=sim.has_logic())
        gap = step_gap(corner, binary, path, values, vlock, linear)
        figures["step_gap_pct"] = gap
        if gap > STEP_GAP:
            raise sim.ModelError(f"the model's small-step response is {gap:.1f} % of the step away from the linear loop's")

        if sim.has_logic():
            try:
                figures["cold_lock_us"] = cold_start(corner, binary, path)
            except sim.ModelError as error:
                missing.append(f"cold_lock_us: {error}")
        else:
            missing.append(f"cold_lock_us: {sim.LOGIC.relative_to(ROOT)} does not exist")

        if corner.name == "tt":
            try:
                figures["jitter_ps"] = jitter(corner, values, vlock, linear)
            except sim.ModelError as error:
                missing.append(f"jitter_ps: {error}")
    except (SimulationError, waveform.MeasureError, MeasureFailure, params.ParamsError, sim.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)
    # A figure that could not be made is left out, so that its row fails, while the others still count.
    for reason in missing:
        print(f"model bench: no {reason}", file=sys.stderr)
        corner.note(f"model: no {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
