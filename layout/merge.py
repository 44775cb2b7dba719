#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge.py   parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from collections import OrderedDict

MOS     = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
SUMMED  = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
NUMBER  = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.I)
SCALE   = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"unreadable value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def device(line):
    """Nets, model and parameters of one MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or fields[5] not in MOS:
        return None
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"unexpected field '{field}' in '{line}'")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"no {key} in '{line}'")
    if "m" in params:
        raise MergeError(f"m= is not merged: '{line}'")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    """Lines of a flat netlist with parallel MOS fingers joined.

    Fingers with the same gate, bulk, model, length and drain and source
    nets (in either order) become one device. Widths, junction areas and
    perimeters add and the finger counts add. A finger with drain, gate,
    source and bulk on one net is a dummy that touches nothing else, and
    is merged with the others on that net in the same way.
    """
    out, groups, order = [], {}, []
    for line in lines:
        found = device(line)
        if found is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = found
        flipped = source < drain
        key = (min(drain, source), max(drain, source), gate, bulk, model, params["l"])
        entry = groups.get(key)
        if entry is None:
            entry = groups[key] = {"name": name, "first": len(out), "params": params,
                                   "sums": dict.fromkeys(SUMMED, 0.0), "seen": set(),
                                   "fingers": 0, "count": 0}
            out.append(None)
            order.append(key)
        # drain and source areas follow the nets, not the line's order
        for item in SUMMED:
            if item in params:
                target = SWAPPED.get(item, item) if flipped else item
                entry["sums"][target] += value(params[item])
                entry["seen"].add(target)
        entry["fingers"] += int(value(params.get("ng", "1")))
        entry["count"] += 1
    for key in order:
        entry = groups[key]
        drain, source, gate, bulk, model, length = key
        params = OrderedDict(entry["params"])
        for item in SUMMED:
            if item in entry["seen"]:
                params[item] = f"{entry['sums'][item]:.6g}"
        params["ng"] = str(entry["fingers"])
        text = " ".join(f"{k}={v}" for k, v in params.items())
        out[entry["first"]] = f"{entry['name']} {drain} {gate} {source} {bulk} {model} {text}"
    return out, sum(groups[key]["count"] for key in order), len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Join the parallel MOS fingers of a flat netlist.")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = handle.read().splitlines()
        merged, fingers, devices = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge: no MOS device in {args.source}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* {args.target}: written by layout/merge.py from {args.source}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
