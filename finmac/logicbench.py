"""The logic bench: the sequencer's testbench in Icarus and Verilator, then its reset test in Icarus."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

DESIGN = "rtl/seq.sv"
TESTBENCH = "rtl/tb/seq_tb.sv"
RESET_TEST = "rtl/tb/seq_reset_tb.sv"
TOOLS = ("iverilog", "vvp", "verilator")
TIMEOUT_S = 600
VERILATOR_SEED = 7


class BenchError(Exception):
    pass


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran past {TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def figure(text, name, source):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{source} printed {name} {len(values)} times, not once")
    return int(values[0])


def icarus(folder, top, sources):
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources], folder / f"{top}.icarus.build.log")
    return run(["vvp", "-n", str(image)], folder / f"{top}.icarus.log")


def verilator(folder, top, sources):
    build = folder / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    # Every bench delay is above zero, which Verilator must be told.
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "2", "--Mdir", str(build),
         "--top-module", top, "-o", top, *sources], folder / f"{top}.verilator.build.log")
    # Registers start from seeded random values, so the reset has to clear them.
    return run([str(build / top), f"+verilator+seed+{VERILATOR_SEED}", "+verilator+rand+reset+2"],
               folder / f"{top}.verilator.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    root = Path.cwd()
    design = str(root / DESIGN)

    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"{', '.join(missing)} not on PATH")
        counts = {}
        for simulator, simulate in (("Icarus", icarus), ("Verilator", verilator)):
            output = simulate(folder, "seq_tb", [design, str(root / TESTBENCH)])
            counts[simulator] = figure(output, "failures", f"the testbench in {simulator}")
            for line in output.splitlines():
                if line.startswith(("checks ", "FAIL ")):
                    print(f"{simulator}: {line}")
        output = icarus(folder, "seq_reset_tb", [design, str(root / RESET_TEST)])
        unknown_outputs = figure(output, "unknown_outputs", "the reset test")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for simulator, count in counts.items():
        print(f"{simulator}: {count} failures")
    print(f"failures = {sum(counts.values())}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
