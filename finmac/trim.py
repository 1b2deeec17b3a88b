"""The trim search: the TRIM code that puts every MAC level between its two taps.

TRIM moves all seven thresholds together by 1/8 of a step per code, with 100b (4) at the centre. A code above its
MAC value means the levels sit too low, so the search lowers TRIM, and a code below means they sit too high. The
search converts MAC 0 to 7 once at the centre code. If every code is right, it converts half of them again two codes
either side (the odd values, whose levels rise towards the tap above, at the lower code, and the even ones, which fall
towards the tap below, at the higher), and where exactly one of those probes fails it keeps the code one step from the
centre towards the other, since the levels then sit nearer one side of their taps. If any code is wrong and all wrong codes err the same
way, it halves the interval between the centre and the end of the range in that direction, converting only the
lowest and the highest of the wrong MAC values, and keeps the code nearest the centre that reads them right. Where no
code in range does, it takes the end of the range. It never spends more than its budget.
"""
from dataclasses import dataclass, field

CENTRE = 4
CODES = range(8)
SPAN = 2
RAISED = (1, 3, 5, 7)
LOWERED = (0, 2, 4, 6)
BUDGET = 16


@dataclass
class Result:
    code: int
    errors_before: int
    conversions: int
    trail: list = field(default_factory=list)

    @property
    def kept_first_pass(self):
        """True where the search kept the code of its first pass, MAC 0 to 7 at the centre, so that those
        conversions are the ones after trim."""
        return bool(self.trail) and self.code == self.trail[0][0] and self.trail[0][1] == list(CODES)


def search(convert, budget=BUDGET):
    """convert(trim, macs) returns one code per MAC value; the result holds the chosen TRIM."""
    trail = []
    used = 0

    def measure(trim, macs):
        nonlocal used
        codes = list(convert(trim, list(macs)))
        if len(codes) != len(macs):
            raise ValueError(f"asked for {len(macs)} conversions at TRIM {trim}, got {len(codes)}")
        used += len(macs)
        trail.append((trim, list(macs), codes))
        return codes

    codes = measure(CENTRE, CODES)
    wrong = [mac for mac, code in zip(CODES, codes) if code != mac]
    high = any(code > mac for mac, code in zip(CODES, codes))
    low = any(code < mac for mac, code in zip(CODES, codes))
    if not wrong:
        # A clean pass does not tell where the levels sit between their taps.
        lower = measure(CENTRE - SPAN, RAISED) == list(RAISED)
        higher = measure(CENTRE + SPAN, LOWERED) == list(LOWERED)
        if lower and not higher:
            return Result(CENTRE - 1, 0, used, trail)
        if higher and not lower:
            return Result(CENTRE + 1, 0, used, trail)
        return Result(CENTRE, 0, used, trail)
    if high and low:
        return Result(CENTRE, len(wrong), used, trail)

    # levels too low: less trim current, so a lower code
    step = -1 if high else 1
    end = min(CODES) if step < 0 else max(CODES)
    probes = sorted({min(wrong), max(wrong)})
    near, far, best = CENTRE + step, end, end
    while used + len(probes) <= budget and (far - near) * step >= 0:
        middle = near + step * (abs(far - near) // 2)
        if all(code == mac for mac, code in zip(probes, measure(middle, probes))):
            best, far = middle, middle - step
        else:
            near = middle + step
    return Result(best, len(wrong), used, trail)
