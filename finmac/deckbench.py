"""A plain deck run as a command bench, for decks whose bitcell nodes sit below the array.

Once the column is extracted its bitcells are flattened, so a node such as xfinmac.xarray.xc0.xcell0.q becomes
xfinmac.xarray.xc0.xcell0_q. We write the deck with the corner's header and netlist (finmac.host.compose renames
those nodes), and run it in batch mode, printing what ngspice prints.
"""
import subprocess
import sys
from pathlib import Path

from finmac.host import compose, environment
from finmac.session import ERROR


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m finmac.deckbench DECK", file=sys.stderr)
        return 2
    env = environment()
    deck = Path(argv[0])
    if not deck.is_file():
        print(f"error: no deck {deck}", file=sys.stderr)
        return 1
    run = Path(env["folder"]) / deck.name
    try:
        run.write_text(compose(deck.read_text(), env)[0])
    except ValueError as error:
        print(f"error: {deck}: {error}", file=sys.stderr)
        return 1
    result = subprocess.run(["ngspice", "-b", run.name], cwd=env["folder"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(env["folder"]) / f"{deck.stem}.log").write_text(output)
    print(output)
    found = ERROR.search(output)
    if result.returncode != 0 or found:
        reason = found.string[found.start():].splitlines()[0][:160] if found else f"exit {result.returncode}"
        print(f"error: ngspice: {reason}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
