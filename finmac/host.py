"""The host side of the trim and whole benches: an ngspice run stepped cycle by cycle.

Every input pin of the circuit is a DC source behind a host driver in the deck, altered while the transient is
stopped 3 ns before a CLK rise, so each cycle's inputs are in place from then until the next stop. Codes are read
at that same stop, 18 ns after the previous CLK rise, where they are valid.
"""
import os
import re
from pathlib import Path

from finmac.session import Session

PERIOD_NS = 20.0
FIRST_RISE_NS = 5.0
SETUP_NS = 3.0


def environment():
    """The corner's files and values, as signoff hands them to a command bench."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": os.environ["SIGNOFF_DIR"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise SystemExit(f"error: {missing.args[0]} is not set; run this bench through signoff") from None


INCLUDE = re.compile(r"^\.include \$ROOT/(benches/\S+\.sp)\s*$", re.M)
CELL_INCLUDE = re.compile(r"^\.include (?:\.\./)+ip/(\w+)\.sp\s*$", re.M)
CELL_NODE = re.compile(r"\b(xcell\d+)\.(qb|q|read)\b")


def cell_node(name, extracted):
    """A bitcell node as the netlist names it: xcell3.q on the schematic, xcell3_q once extracted."""
    return CELL_NODE.sub(r"\1_\2", name) if extracted else name


def deck_body(body, root, extracted):
    """The bench text with $ROOT filled in; with an extracted column the bench's own includes are inlined and
    their bitcell nodes renamed, since no tool rewrites a deck that a command bench writes itself."""
    if extracted:
        body = INCLUDE.sub(lambda found: deck_body((root / found[1]).read_text(), root, True), body)
        body = cell_node(body, True)
    return body.replace("$ROOT", str(root))


def compose(text, env, title=None):
    """A command bench's deck, as signoff would run the bench's text: its title line (or the one given), the
    corner's header and netlist, then the body, ending in .end.

    The netlist holds the listed cells, so the body's own includes of those under ../ip/ go and other blocks of ip/
    are included from the project; the rest is deck_body's. Returns the deck and whether the column is extracted.
    """
    netlist = Path(env["netlist"]).read_text()
    listed = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I)}
    extracted = "xcell0_q" in netlist
    lines = text.splitlines()
    # ngspice takes the first line as the title, so a deck that opens on a statement would lose it
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise ValueError("the deck has no title line")
    body = "\n".join(lines[1:])
    body = CELL_INCLUDE.sub(lambda found: "" if found[1].lower() in listed else f".include $ROOT/ip/{found[1]}.sp", body)
    body = re.sub(r"(?im)^\.end\s*\Z", "", deck_body(body, Path.cwd(), extracted).rstrip())
    deck = f"{title or lines[0]}\n.include {env['header']}\n.include {env['netlist']}\n{body}\n.end\n"
    return deck, extracted


class Host:
    def __init__(self, body, cycles, env, name, options=()):
        self.vdd = env["vdd"]
        self.cycle = 0
        deck = Path(env["folder"]) / f"{name}.sp"
        text, self.extracted = compose(body, env, f"* {name} bench, stepped by the host")
        deck.write_text(text)
        self.session = Session(deck.name, env["folder"])
        self.stop_ns = FIRST_RISE_NS + PERIOD_NS * (cycles + 1)
        self.session.start("200p", f"{self.stop_ns}n", f"{self.setup_time(0)}n", *options)

    def setup_time(self, cycle):
        return FIRST_RISE_NS + PERIOD_NS * cycle - SETUP_NS

    def rise_time(self, cycle):
        return FIRST_RISE_NS + PERIOD_NS * cycle

    def pins(self, **levels):
        """Set input pins for the coming cycle: name=0 or 1."""
        for name, level in levels.items():
            self.session.alter(f"v{name.lower()}", self.vdd if level else 0)

    def step(self):
        """Run the coming cycle, up to the setup time of the one after it."""
        self.cycle += 1
        if self.setup_time(self.cycle) >= self.stop_ns:
            raise RuntimeError(f"the bench planned {self.stop_ns} ns and ran out of cycles")
        self.session.resume(f"{self.setup_time(self.cycle)}n")

    def code(self, bits):
        values = self.session.last(*(f"v({bit})" for bit in bits))
        return sum(int(value > self.vdd / 2) << index for index, value in enumerate(values))

    def close(self):
        self.session.close()
