# ==========================================================================
# pair_caps.py  Wiring capacitance of int1's differential pairs
# ==========================================================================

import sys

PAIRS = [("sp", "sn"), ("x1p", "x1n"), ("outp", "outn")]
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def net_caps(lines):
    """Total capacitance on each net in fF, summed over all its neighbours."""
    total = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"garbled capacitor: {line.strip()}")
        farads = value(words[3])
        for net in set(words[1:3]):
            total[net] = total.get(net, 0.0) + farads * 1e15
    return total


def pair_table(lines, pairs=PAIRS):
    """Each pair as (p, n, fF on p, fF on n, difference over the smaller)."""
    total = net_caps(lines)
    rows = []
    for first, second in pairs:
        for net in (first, second):
            if net not in total:
                raise ValueError(f"no capacitance on net {net}")
        a, b = total[first], total[second]
        rows.append((first, second, a, b, abs(a - b) / min(a, b)))
    return rows


def main(path):
    rows = pair_table(open(path).readlines())
    print(f"{'pair':<12}{'p (fF)':>10}{'n (fF)':>10}{'diff (%)':>10}")
    for first, second, a, b, difference in rows:
        print(f"{first + '/' + second:<12}{a:10.1f}{b:10.1f}{difference * 100:10.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pair_caps.py EXTRACTED.spice")
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"pair_caps: {error}")
