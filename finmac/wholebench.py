"""The whole bench: wake-up with writes, MAC cycles on both converters, the trim search, and the pattern read back.

Column c (0 to 7) holds c ones in rows 0 to 6, and column 8 + c holds c + 4 for c below 4 and 7 - c above, so with
rows 0 to 6 active converter A reads MAC CSEL and converter B reads B_ONES[CSEL] in the same cycle. A pass over every
MAC value is five cycles, CSEL 0, 7, 1, 2, 3: it reads MAC 0, 1, 2, 3 and 7 on converter A and MAC 4, 5, 6, 7 and 0
on converter B, makes every comparator of both fire and stay quiet, and toggles every select bit. The search's other
requests take the fewest cycles that read every asked value on one converter or the other, which is two cycles for
its odd and its even values, since B then reads the same parity as A. The one TRIM code serves both converters, so
the search takes each MAC value from either. Where the search keeps the centre code, its first pass is the
conversion after trim; otherwise a pass at the chosen code follows.
"""
import sys
from itertools import combinations
from pathlib import Path

from finmac import trim
from finmac.host import Host, cell_node, environment
from finmac.session import SimulationError

ROWS = 16
WRITTEN_ROWS = 7
B_ONES = tuple(column + 4 if column < 4 else 7 - column for column in range(8))
SELECTS = (0, 7, 1, 2, 3)
PD_LOW_CYCLE = 1
FIRST_ACTIVE = PD_LOW_CYCLE + 2
READY_WAIT = 12
QA = ("qa0", "qa1", "qa2")
QB = ("qb0", "qb1", "qb2")


def ones(column):
    return column if column < 8 else B_ONES[column - 8]


def plan(macs):
    """The selects that convert the asked MAC values in the fewest cycles: the full pass for all eight, otherwise
    the smallest set whose two converters read every asked value, preferring reads on converter A."""
    if sorted(macs) == list(trim.CODES):
        return list(SELECTS)
    for count in range(1, len(macs) + 1):
        covers = [selects for selects in combinations(trim.CODES, count)
                  if set(macs) <= set(selects) | {B_ONES[select] for select in selects}]
        if covers:
            return list(max(covers, key=lambda selects: len(set(macs) & set(selects))))
    raise ValueError(f"no selects read MAC {macs}")


def by_value(selects, pairs):
    """The code of each MAC value that a run of cycles read, from converter A where both converters read it."""
    read = {}
    for select, (a, b) in zip(selects, pairs):
        read[select] = a
        read.setdefault(B_ONES[select], b)
    return read


def pattern_bit(column, row):
    return int(row < ones(column))


def dense_bit(column, row):
    """The denser pattern: the bench's own in rows 0 to 6, and a checkerboard in rows 7 to 15."""
    return pattern_bit(column, row) if row < WRITTEN_ROWS else (row + column) % 2


def idle_pins():
    pins = {f"act{row}": 0 for row in range(ROWS)} | {f"wrow{row}": 0 for row in range(ROWS)}
    return pins | {f"wdata{column}": 0 for column in range(ROWS)} | {"we": 0}


def main(argv=sys.argv[1:]):
    env = environment()
    # --dense writes every row, both polarities in every column, to check the integration setting outside CI
    dense = "--dense" in argv
    written = ROWS if dense else WRITTEN_ROWS
    bit_of = dense_bit if dense else pattern_bit
    cycles = FIRST_ACTIVE + written + READY_WAIT + len(SELECTS) + trim.BUDGET + 2
    # The whole macro runs with Gear integration at reltol 1e-3, as the trim bench does; the level and spacing figures
    # come from the mac bench at 1e-4. Trapezoidal integration stopped at tt with "timestep too small" once the
    # headers turn on at wake-up. The operating point's direct Newton run ends in NaN after its 100 iterations, so
    # noopiter goes straight to gmin stepping, which gave the same solution.
    deck = Path("benches/whole.sp").read_text()
    if dense:
        deck += "\n.save " + " ".join(f"v(xtop.xarray.xc{column}.xcell{row}.q)" for column in range(ROWS)
                                      for row in range(WRITTEN_ROWS, ROWS)) + "\n"
    host = Host(deck, cycles, env, "whole", options=["reltol=1e-3", "noopiter"])
    mac_rows = {f"act{row}": int(row < WRITTEN_ROWS) for row in range(ROWS)}

    def mac_cycle(select, code):
        host.pins(**mac_rows, **{f"csel{bit}": select >> bit & 1 for bit in range(3)},
                  **{f"trim{bit}": code >> bit & 1 for bit in range(3)})
        host.step()
        return host.code(QA), host.code(QB)

    # Every conversion of the search is kept with both converters' codes.
    conversions = []

    def convert(code, macs):
        selects = plan(macs)
        pairs = [mac_cycle(select, code) for select in selects]
        conversions.append((code, selects, pairs))
        read = by_value(selects, pairs)
        return [read[mac] for mac in macs]

    try:
        # power-down through the first CLK rise, then PD falls; writes are taken from the third CLK rise after it
        host.pins(pd=1)
        for _ in range(PD_LOW_CYCLE):
            host.step()
        host.pins(pd=0)
        while host.cycle < FIRST_ACTIVE:
            host.step()
        for row in range(written):
            write = idle_pins() | {"we": 1, f"wrow{row}": 1}
            host.pins(**write | {f"wdata{column}": bit_of(column, row) for column in range(ROWS)})
            host.step()
        host.pins(**idle_pins())

        # the host waits for READY before its first MAC, as a real host would
        for _ in range(READY_WAIT):
            if host.session.last("v(ready)")[0] > env["vdd"] / 2:
                break
            host.step()
        else:
            raise SimulationError(f"READY still low {READY_WAIT} cycles after the last write")
        ready_cycle = host.cycle
        result = trim.search(convert)
        reused = result.kept_first_pass
        if reused:
            # Those five cycles (the full pass at the centre code) are the conversions after trim.
            _, selects, after = conversions[0]
            first = ready_cycle
        else:
            first = host.cycle
            selects = SELECTS
            after = [mac_cycle(select, result.code) for select in selects]
        host.session.command(f"meas tran idd avg i(vdd) from={host.setup_time(first)}n "
                                       f"to={host.setup_time(first + len(selects))}n")
        idd = host.session.scalar("idd")
        stored = host.session.last(*(cell_node(f"v(xtop.xarray.xc{column}.xcell{row}.q)", host.extracted)
                                     for column in range(ROWS) for row in range(written)))
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        host.close()

    expected = [(select, B_ONES[select]) for select in selects]

    def wrong(codes):
        return sum((a != want_a) + (b != want_b) for (want_a, want_b), (a, b) in zip(expected, codes))

    for (code, macs, codes), (_, trial_selects, pairs) in zip(result.trail, conversions):
        print(f"trial TRIM {code}: MAC {' '.join(map(str, macs))} read {' '.join(map(str, codes))} "
              f"(CSEL {' '.join(map(str, trial_selects))} read " + "  ".join(f"A{a}/B{b}" for a, b in pairs) + ")")
    source = "the search's first pass, at the code it kept" if reused else "a pass after the search"
    print(f"codes after trim (TRIM {result.code}, {source}): CSEL {' '.join(map(str, selects))} read "
          + "  ".join(f"A{a}/B{b}" for a, b in after))
    by_mac = by_value(selects, after)
    print("MAC 0-7 read " + " ".join(str(by_mac[mac]) for mac in range(8)))
    read_a = {select: a for (select, _), (a, _) in zip(expected, after)}
    read_b = {mac_b: b for (_, mac_b), (_, b) in zip(expected, after)}
    print("MAC          " + " ".join(str(mac) for mac in range(8)))
    print("converter A  " + " ".join(str(read_a.get(mac, "-")) for mac in range(8)))
    print("converter B  " + " ".join(str(read_b.get(mac, "-")) for mac in range(8)))
    print(f"TRIM         {result.code:03b}")
    code_errors = wrong(after)
    bits = [int(value > env["vdd"] / 2) for value in stored]
    want = [bit_of(column, row) for column in range(ROWS) for row in range(written)]
    bit_errors = sum(bit != wanted for bit, wanted in zip(bits, want))
    print(f"trim_code = {result.code}")
    print(f"errors_before = {result.errors_before}")
    print(f"code_errors = {code_errors}")
    print(f"bit_errors = {bit_errors}")
    print(f"ready_cycle = {ready_cycle}")
    print(f"errors = {code_errors + bit_errors}")
    print(f"active_uw = {-idd * env['vdd'] * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
