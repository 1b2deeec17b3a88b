"""Retention bench: the macro in power-down with every cell at one, then with a checkerboard.

Each pattern is one ngspice run of benches/retention.sp with the pattern's initial conditions added. Every block
group's current is printed for both patterns, and idd_ua is the worse of the two totals.
"""
import re
import subprocess
import sys
from pathlib import Path

from finmac.host import cell_node, compose, environment
from finmac.session import ERROR, VALUE

DECK = Path("benches/retention.sp")
MARK = "* retained data: the runner adds the pattern's .ic lines here"
GROUPS = ("cells", "column", "ctrl", "mux", "converter", "reference", "sequencer")
PATTERNS = {"ones": lambda column, row: 1, "checker": lambda column, row: (column + row + 1) % 2}


def initial_conditions(bit, extracted):
    lines = []
    for column in range(16):
        for row in range(16):
            # q alone: qb follows through the cell, and every .ic node costs a scan of the matrix at each
            # operating-point iteration
            q = "{vdd}" if bit(column, row) else "0"
            cell = f"xfinmac.xarray.xc{column}.xcell{row}"
            lines.append(f".ic v({cell_node(cell + '.q', extracted)})={q}")
    return "\n".join(lines)


def figures(output):
    values = {}
    for line in output.splitlines():
        found = VALUE.match(line)
        if found:
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                pass
    missing = [f"{group}_ua" for group in GROUPS if f"{group}_ua" not in values] + \
              [name for name in ("total_ua", "drift_pct") if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the run's output")
    return values


def run(pattern, env):
    text = DECK.read_text()
    if MARK not in text:
        raise ValueError(f"{DECK} has no place for the pattern")
    deck, extracted = compose(text, env)
    deck = deck.replace(MARK, initial_conditions(PATTERNS[pattern], extracted))
    name = f"retention_{pattern}"
    (Path(env["folder"]) / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=env["folder"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(env["folder"]) / f"{name}.log").write_text(output)
    found = ERROR.search(output)
    if result.returncode != 0 or found:
        reason = found.string[found.start():].splitlines()[0][:160] if found else f"exit {result.returncode}"
        raise RuntimeError(f"ngspice, {pattern}: {reason}")
    return figures(output)


def main():
    env = environment()
    totals = {}
    try:
        for pattern in PATTERNS:
            values = run(pattern, env)
            for group in GROUPS:
                print(f"{pattern}_{group}_ua = {values[group + '_ua']:.4f}")
            print(f"{pattern}_drift_pct = {values['drift_pct']:.3f}")
            totals[pattern] = values["total_ua"]
            print(f"{pattern}_ua = {totals[pattern]:.4f}")
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"idd_ua = {max(totals.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
