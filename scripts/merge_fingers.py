# ==========================================================================
# merge_fingers.py  Parallel MOS fingers of an extracted netlist joined
# ==========================================================================

import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def parse(line):
    words = line.split()
    nodes = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    return words[0], nodes[:-1], nodes[-1], params


def merge(lines):
    """Join MOS fingers with the same nets, width and length into one device with ng fingers."""
    out, groups, order = [], {}, []
    for line in lines:
        if not line.startswith("X"):
            out.append(line)
            continue
        name, nodes, model, params = parse(line)
        if not MOS.match(model):
            out.append(line)
            continue
        if len(nodes) != 4 or not {"w", "l", "ad", "as", "pd", "ps"} <= params.keys():
            raise ValueError(f"unexpected MOS line: {line.strip()}")
        drain, gate, source, bulk = nodes
        if drain == gate == source == bulk:
            continue
        key = (model, frozenset((drain, source)), gate, bulk, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "nodes": nodes, "count": 0, "area": {}, "perimeter": {},
                           "width": value(params["w"]), "extra": params}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(params[perimeter])

    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        drain, gate, source, bulk = group["nodes"]
        count = group["count"]
        extra = " ".join(f"{k}={v}" for k, v in group["extra"].items()
                         if k not in ("w", "l", "ad", "as", "pd", "ps", "ng"))
        share = 0.5 if drain == source else 1.0
        area = {net: a * share for net, a in group["area"].items()}
        perimeter = {net: p * share for net, p in group["perimeter"].items()}
        text.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {item[0]}"
            f" w={group['width'] * count * 1e6:.6g}u l={item[5]} ng={count}"
            f" ad={area[drain]:.6g} as={area[source]:.6g}"
            f" pd={perimeter[drain]:.6g} ps={perimeter[source]:.6g}"
            f"{' ' + extra if extra else ''}\n")
    return text


def main(source, target):
    lines = open(source).readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{source}: no subcircuit")
    merged = merge(lines)
    open(target, "w").writelines(merged)
    before = sum(1 for line in lines if line.startswith("X") and MOS.match(parse(line)[2]))
    after = sum(1 for line in merged if line.startswith("X") and MOS.match(parse(line)[2]))
    print(f"{target}: {before} MOS fingers as {after} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    main(sys.argv[1], sys.argv[2])
