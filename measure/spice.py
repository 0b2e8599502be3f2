"""ngspice runs for the command benches, inside the folder that signoff gives each bench."""

import os
import re
import subprocess
from pathlib import Path

from .waveform import MeasureError, read_wrdata

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|singular matrix|"
                     r"unable to open|unknown subckt|could not find|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


class Corner:
    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        self.log = open(self.folder / "runs.log", "a")

    def note(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    def run(self, name, body, probes, tran, includes=()):
        """One transient. tran is (step, stop, max step); returns the probes as waveforms."""
        step, stop, largest = tran
        data = self.folder / f"{name}.txt"
        data.unlink(missing_ok=True)
        lines = [f"* {name}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in includes]
        lines += [body, ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"tran {step:.6g} {stop:.6g} 0 {largest:.6g}", f"wrdata {data.name} {' '.join(probes)}", ".endc", ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        found = FAILURE.search(done.stdout + done.stderr)
        if done.returncode or found:
            reason = found.group(0).strip() if found else f"exit code {done.returncode}"
            raise SimulationError(f"ngspice run {name} failed ({reason}); see {name}.log")
        try:
            return read_wrdata(data)
        except MeasureError as error:
            raise SimulationError(f"ngspice run {name} wrote no usable waveform: {error}") from None
