"""Merge the parallel fingers of an extracted netlist into one device each.

    python -m backphasedriver.fingers build/extracted/core.spice build/extracted/core_fingers.spice

Magic writes every finger of a drawn MOS as a device of its own, so the core's output leg alone
becomes over a thousand instances and a whole-driver transient slows by an order of magnitude.
Fingers with the same model, length, gate and bulk, whose source and drain join the same two nets
in either order, are one line. Fingers of one width become one finger's width, junction areas and
perimeters with m equal to their count, since the kit's junction turns linear above IMAX in each
instance and a single instance of hundreds of fingers would give the leg's body diode tens of volts
at the load current. Fingers of mixed widths stay one device with ng fingers and summed widths.
Every other line, the wiring capacitors included, is kept as it is.
"""

import argparse
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def device(line):
    """(name, drain, gate, source, bulk, model, {parameter: text}) of a MOS line, else None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS:
        return None
    params = {}
    for item in fields[6:]:
        key, sep, text = item.partition("=")
        if not sep or not text:
            raise ValueError(f"unreadable parameter {item!r} in: {line.strip()}")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"no {key} in: {line.strip()}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge(lines):
    """The netlist with parallel fingers merged; the first finger names each device."""
    out, groups, order = [], {}, []
    for line in lines:
        dev = device(line)
        if dev is None:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, params = dev
        if "m" in params:
            raise ValueError(f"a multiplier is not merged: {line.strip()}")
        other = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("ng",)))
        key = (model, gate, bulk, frozenset((drain, source)), drain == source, other)
        if key not in groups:
            groups[key] = {"line": len(out), "name": name, "nets": (drain, gate, source, bulk),
                           "model": model, "other": other, "ng": 0, "widths": set(),
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
            out.append(None)
        group = groups[key]
        fingers = int(value(params.get("ng", "1")))
        group["ng"] += fingers
        group["widths"].add(round(value(params["w"]) / fingers, 12))
        for k in SUMMED:
            if k in params:
                group["sums"][k] += value(params[k])
    for key in order:
        group = groups[key]
        count = group["ng"]
        if len(group["widths"]) == 1:
            sums = " ".join(f"{k}={group['sums'][k] / count:.6g}" for k in SUMMED
                            if group["sums"][k] > 0)
            fingers = f"ng=1 m={count}"
        else:
            sums = " ".join(f"{k}={group['sums'][k]:.6g}" for k in SUMMED if group["sums"][k] > 0)
            fingers = f"ng={count}"
        rest = " ".join(f"{k}={v}" for k, v in group["other"])
        out[group["line"]] = (f"{group['name']} {' '.join(group['nets'])} {group['model']} "
                              f"{sums} {fingers} {rest}").rstrip()
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    with open(args.netlist) as source:
        lines = source.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{args.netlist} holds no subcircuit")
    merged = merge(lines)
    with open(args.merged, "w") as target:
        target.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if device(line))
    after = sum(1 for line in merged if device(line))
    print(f"{args.netlist}: {before} MOS fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
