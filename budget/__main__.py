import sys

from measure.report import cpu_seconds, print_figures
from measure.spice import Corner, SimulationError
from measure.waveform import MeasureError

from . import oscillator
from .estimate import estimate
from .loop import LoopError

TARGET = 5.0e9
WINDOW_LOW = 0.40               # vctrl window, low end; the high end is vdd - 0.45
PLAN = {"icp_a": 200e-6, "r1_ohm": 15e3, "c1_f": 39e-12, "c2_f": 1.6e-12, "kvco_hz_per_v": 105e6, "n": 32, "fref_hz": 156.25e6}


def lock_point(corner):
    """The logic's band search at vctrl = vdd/2 (band 0 the fastest), then vctrl moved onto 5.0 GHz with the design gain."""
    preset = corner.vdd / 2
    found = {}

    def frequency(band):
        if band not in found:
            found[band] = oscillator.running_frequency(corner, band, preset)
        return found[band]

    band = 0
    for bit in (3, 2, 1, 0):
        if frequency(band | 1 << bit) > TARGET:
            band |= 1 << bit
    neighbour = band + 1 if frequency(band) > TARGET else band - 1
    if 0 <= neighbour <= 15 and abs(frequency(neighbour) - TARGET) < abs(frequency(band) - TARGET):
        band = neighbour
    vctrl = preset + (TARGET - frequency(band)) / PLAN["kvco_hz_per_v"]
    if not WINDOW_LOW <= vctrl <= corner.vdd - 0.45:
        raise SimulationError(f"band {band} reaches 5.0 GHz at vctrl {vctrl:.3f} V, outside the window")
    return band, vctrl


def main():
    try:
        corner = Corner()
        band, vctrl = lock_point(corner)
        loop = dict(PLAN, band=band, vctrl_v=vctrl, cpin_f=oscillator.pin_capacitance(corner, band, vctrl))
        figures = estimate(corner, loop)
    except (SimulationError, MeasureError, LoopError) as error:
        print(f"budget bench failed: {error}", file=sys.stderr)
        return 1
    print("budget: random jitter is an estimate from .noise and the oscillator's impulse sensitivity, "
          "because ngspice has no periodic noise analysis and its devices are silent in transient")
    print("budget: loop parameters are the design values (200 uA, 15 kOhm, 39 pF, 1.6 pF, 105 MHz/V), "
          "with the band, lock vctrl and vctrl pin capacitance found here; the model bench passes measured ones")
    print("budget: vcobuf, quad, converter, divider and pfd figures are upper estimates, each stage's noise held at "
          "its crossing over its slew")
    print("budget: reference assumed at -130 dBc/Hz at 10 kHz, 10 dB a decade onto a -150 dBc/Hz floor")
    figures = {"jitter_ps": figures.pop("jitter_ps"), "loop_values_from_plan": 1, **figures}
    figures.update(band=band, vctrl_v=vctrl, cpin_pf=loop["cpin_f"] * 1e12)
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
