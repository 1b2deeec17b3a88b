"""The trim bench: the product trim search run on the slice, and MAC 0 to 7 converted at the chosen code."""
import sys
from pathlib import Path

from finmac import trim
from finmac.host import Host, environment
from finmac.session import SimulationError

WARM_UP = 8
ROWS = 16


def main():
    env = environment()
    cycles = WARM_UP + trim.BUDGET + 8
    # The codes need the levels to within a few mV of their quarter-step margins (17 mV or more in the mac bench),
    # so the trim bench runs at reltol 1e-3 as the whole bench does; the levels themselves are judged in the mac
    # bench at 1e-4.
    host = Host(Path("benches/trim.sp").read_text(), cycles, env, "trim", options=["reltol=1e-3"])

    def convert(code, macs):
        codes = []
        for mac in macs:
            host.pins(**{f"act{row}": row < mac for row in range(ROWS)},
                      **{f"trim{bit}": code >> bit & 1 for bit in range(3)})
            host.step()
            codes.append(host.code(("qa0", "qa1", "qa2")))
        return codes

    try:
        for _ in range(WARM_UP):
            host.step()
        result = trim.search(convert)
        reused = result.kept_first_pass
        after = result.trail[0][2] if reused else convert(result.code, list(trim.CODES))
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        host.close()
    for code, macs, codes in result.trail:
        print(f"trial TRIM {code}: MAC {' '.join(map(str, macs))} read {' '.join(map(str, codes))}")
    source = "the search's first pass, at the code it kept" if reused else "a pass after the search"
    print(f"chosen TRIM {result.code}: MAC 0-7 read {' '.join(map(str, after))} ({source})")
    print(f"code = {result.code}")
    print(f"conversions = {result.conversions}")
    print(f"errors_before = {result.errors_before}")
    print(f"errors_after = {sum(code != mac for mac, code in enumerate(after))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
