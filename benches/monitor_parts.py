#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import monitor_amplifier, monitor_digitizer, monitor_front  # noqa: E402
from measure.report import cpu_seconds, print_figures, run_bench  # noqa: E402
from measure.spice import Corner, SimulationError  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

# Each part is a bench of its own, so that a fault aimed at one part reruns that part alone.
PARTS = {"front": monitor_front, "amplifier": monitor_amplifier, "digitizer": monitor_digitizer}


def main(argv):
    if len(argv) != 2 or argv[1] not in PARTS:
        raise ValueError(f"name one part: {', '.join(PARTS)}")
    figures = dict(PARTS[argv[1]].measure(Corner()))
    figures["cpu_s"] = cpu_seconds()
    print_figures(figures)
    return 0


if __name__ == "__main__":
    run_bench(lambda: main(sys.argv), "monitor_parts", (MeasureError, SimulationError, OSError, KeyError, ValueError))
