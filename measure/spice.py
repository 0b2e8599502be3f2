import os
import re
import subprocess
from pathlib import Path

from .waveform import MeasureError, read_wrdata

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|singular matrix|"
                     r"unable to open|unknown subckt|could not find|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def run_ngspice(folder, name, lines):
    """Writes the deck name.sp in folder and runs it in batch; returns ngspice's printout, kept in name.log. The
    run's CPU time goes to runs.log."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    before = os.times()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = os.times()
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    with open(folder / "runs.log", "a") as log:
        log.write(f"ngspice run {name}: {after.children_user - before.children_user:.1f} s CPU\n")
    found = FAILURE.search(text)
    if done.returncode or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice run {name} failed ({reason}); see {name}.log")
    return text


def alters(case):
    """Control lines that set sources' DC values, or a whole vector where the value is a list (@vband0[pwl])."""
    return [f"alter {source} = [ {' '.join(f'{v:.6g}' for v in value)} ]" if isinstance(value, (list, tuple))
            else f"alter {source} dc = {value:.6g}" for source, value in case.items()]


class Session:
    """ngspice reading commands from a pipe, so that one transient can stop for the bench, have its sources
    altered, and resume. Each send waits for an echoed mark and fails on ngspice's error messages."""

    def __init__(self, folder, name, lines):
        self.folder, self.name, self.marks = Path(folder), name, 0
        (self.folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        self.log = open(self.folder / f"{name}.log", "w")
        self.before = os.times()
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        try:
            self.send("set num_threads=1", "set wr_singlescale", "set wr_vecnames")
        except SimulationError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        returned = self.close()
        if kind is None and returned:
            raise SimulationError(f"ngspice exited with {returned} in the {self.name} run; see {self.name}.log")
        return False

    def send(self, *commands):
        """Runs the commands and returns what ngspice printed for them."""
        self.marks += 1
        mark = f"session_mark_{self.marks}"
        try:
            self.process.stdin.write("\n".join(commands + (f"echo {mark}",)) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise SimulationError(f"ngspice ended in the {self.name} run; see {self.name}.log") from None
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            # ngspice can echo the command line behind its prompt, which also ends with the mark
            if line.strip().endswith(mark) and not line.lstrip().startswith("ngspice"):
                break
            text.append(line)
        else:
            raise SimulationError(f"ngspice ended in the {self.name} run; see {self.name}.log")
        self.log.flush()
        found = FAILURE.search("".join(text))
        if found:
            raise SimulationError(f"the {self.name} run failed ({found.group(0).strip()}); see {self.name}.log")
        return "".join(text)

    def waves(self, output, probes):
        """The probes from time 0 to where the transient stands, written to output in the run's folder."""
        (self.folder / output).unlink(missing_ok=True)
        self.send(f"wrdata {output} {' '.join(probes)}")
        try:
            return read_wrdata(self.folder / output)
        except MeasureError as error:
            raise SimulationError(f"ngspice run {self.name} wrote no usable waveform: {error}") from None

    def close(self):
        """Ends ngspice, logs its CPU time to runs.log and returns its exit code."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                self.log.write(line)
            self.process.wait()
        if not self.log.closed:
            self.log.close()
            after = os.times()
            with open(self.folder / "runs.log", "a") as log:
                log.write(f"ngspice run {self.name}: {after.children_user - self.before.children_user:.1f} s CPU\n")
        return self.process.returncode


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

    def run(self, name, body, probes, tran, includes=(), stops=()):
        """One transient. tran is (step, stop, max step); returns the probes as waveforms."""
        return self.sweep(name, body, probes, tran, [{}], includes, stops)[0]

    def sweep(self, name, body, probes, tran, cases, includes=(), stops=()):
        """One transient for each case, a case being the sources' DC values to set first, in one ngspice
        run so that the kit's models load once."""
        step, stop, largest = tran
        control = [f"stop when {condition}" for condition in stops]
        for number, case in enumerate(cases):
            control += alters(case)
            control += [f"tran {step:.6g} {stop:.6g} 0 {largest:.6g}", f"wrdata {name}_{number}.txt {' '.join(probes)}", "destroy all"]
        lines = [f"* {name}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in includes]
        lines += [body, ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        lines += control + [".endc", ".end"]
        for number in range(len(cases)):
            (self.folder / f"{name}_{number}.txt").unlink(missing_ok=True)
        run_ngspice(self.folder, name, lines)
        try:
            return [read_wrdata(self.folder / f"{name}_{number}.txt") for number in range(len(cases))]
        except MeasureError as error:
            raise SimulationError(f"ngspice run {name} wrote no usable waveform: {error}") from None

    def session(self, name, body, includes=()):
        """An ngspice run of the deck that waits for commands (Session), set to one thread."""
        lines = [f"* {name}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in includes]
        lines += [body, ".options method=trap", ".end"]
        return Session(self.folder, name, lines)

    def script(self, name, body, control, output=None, includes=()):
        """One ngspice run with the caller's own control lines; returns the waveforms that they wrdata into output
        (None when they write none) and ngspice's printout."""
        lines = [f"* {name}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in includes]
        lines += [body, ".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        lines += list(control) + [".endc", ".end"]
        if output:
            (self.folder / output).unlink(missing_ok=True)
        text = run_ngspice(self.folder, name, lines)
        if not output:
            return None, text
        try:
            return read_wrdata(self.folder / output), text
        except MeasureError as error:
            raise SimulationError(f"ngspice run {name} wrote no usable waveform: {error}") from None


def count_devices(text, cells):
    """Devices (MOSFETs, resistors, capacitors) inside the named subcircuits, through the subcircuits that
    they instantiate."""
    bodies, current = {}, None
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and not line.startswith("+"):
            bodies[current].append(words)

    def devices(cell, depth=0):
        if cell not in bodies:
            raise MeasureError(f"subcircuit {cell} is not in the netlist")
        if depth > 10:
            raise MeasureError(f"subcircuit {cell} nests too deep")
        total = 0
        for words in bodies[cell]:
            kind = words[0][0].lower()
            if kind == "x":
                model = next((word.lower() for word in reversed(words[1:]) if "=" not in word), "")
                total += devices(model, depth + 1) if model in bodies else 1
            elif kind in "mrc":
                total += 1
        return total

    return sum(devices(cell.lower()) for cell in cells)
