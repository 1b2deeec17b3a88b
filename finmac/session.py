"""An interactive ngspice run driven through a pipe: source a deck, stop the transient, alter sources, resume."""
import itertools
import os
import re
import subprocess

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|^Undefined parameter", re.M)
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    """ngspice reported an error, or stopped answering."""


class Session:
    def __init__(self, deck, folder, log_name="session.log"):
        self.folder = folder
        self.log = open(os.path.join(folder, log_name), "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.markers = itertools.count()
        self.command(f"source {deck}")

    def command(self, *lines):
        """Send commands, wait until ngspice has done them, and return what it printed."""
        marker = f"@@done{next(self.markers)}"
        for line in (*lines, f"echo {marker}"):
            self.log.write(f"> {line}\n")
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice ended while running: {lines[-1] if lines else ''}")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        found = ERROR.search(text)
        if found:
            raise SimulationError(f"ngspice: {found.string[found.start():].splitlines()[0][:160]}")
        return text

    def start(self, step, stop, until, *options):
        # XSPICE bridges make ngspice cut trtol to 1, which multiplies the time points; 7 is its analog default.
        self.command("set num_threads=1", "set xtrtol=7", *(f"option {option}" for option in options),
                     f"stop when time > {until}", f"tran {step} {stop}")

    def resume(self, until):
        self.command("delete all", f"stop when time > {until}", "resume")

    def finish(self):
        self.command("delete all", "resume")

    def alter(self, source, value):
        self.command(f"alter {source} dc={value}")

    def last(self, *vectors):
        """The newest value of each vector."""
        text = self.command(*(f"print {vector}[length({vector})-1]" for vector in vectors))
        values = [float(match[2]) for match in map(VALUE.match, text.splitlines()) if match]
        if len(values) != len(vectors):
            raise SimulationError(f"could not read {' '.join(vectors)}")
        return values

    def scalar(self, name):
        """A value that a meas left in the current plot."""
        text = self.command(f"print {name}")
        values = [float(match[2]) for match in map(VALUE.match, text.splitlines()) if match and match[1] == name]
        if len(values) != 1:
            raise SimulationError(f"could not read {name}")
        return values[0]

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()
