"""Merge the parallel fingers of Magic's extraction into one device each, for simulation."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
MIM = re.compile(r"sky130_fd_pr__cap_mim_")
VALUE = re.compile(r"^[-+0-9.eE]+")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


def number(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    suffix = text[match.end():].lower()
    for unit in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(unit):
            return float(match.group()) * SCALE[unit]
    if suffix:
        raise ValueError(f"not a number: {text}")
    return float(match.group())


def split_params(fields):
    nodes, params = [], OrderedDict()
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = number(value)
        else:
            nodes.append(field)
    return nodes, params


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def fmt(value):
    return f"{value:.6g}"


# MERGE
# Fingers are parallel when their model, gate, bulk, length and finger width agree and their two
# diffusions join the same pair of nets. Widths, areas and perimeters add, and nf counts the fingers,
# so the model is binned on the finger's width as it is for each drawn finger and in the schematic.
# A coupling below the threshold goes to ground from both of its nets, which keeps every net's total
# and halves the matrix.
def merge(text, ground=None, threshold=0.0):
    header, body, footer = [], [], []
    mos, mim, caps = OrderedDict(), OrderedDict(), OrderedDict()
    counts = {"mos_in": 0, "mim_in": 0, "cap_in": 0}
    inside = False
    for line in logical_lines(text):
        fields = line.split()
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = True
            header.append(line)
            continue
        if lower.startswith(".ends"):
            inside = False
            footer.append(line)
            continue
        if not fields:
            continue
        if not inside:
            (footer if footer else header).append(line)
            continue
        if line.startswith("*"):
            continue
        name = fields[0]
        model_at = next((i for i, field in enumerate(fields) if MOS.match(field) or MIM.match(field)), None)
        if name[0] in "xX" and model_at is not None and MOS.match(fields[model_at]):
            nodes, params = split_params(fields[1:model_at] + fields[model_at + 1:])
            if len(nodes) != 4:
                raise ValueError(f"MOSFET with {len(nodes)} nodes: {line}")
            drain, gate, source, bulk = nodes
            fingers = params.get("nf", 1.0)
            finger_width = params["w"] / fingers
            swapped = source < drain
            pair = (source, drain) if swapped else (drain, source)
            key = (fields[model_at], gate, bulk, pair, round(params["l"], 4), round(finger_width, 4))
            entry = mos.setdefault(key, {"w": 0.0, "nf": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                                         "mult": params.get("mult", params.get("m", 1.0))})
            entry["w"] += params["w"]
            entry["nf"] += fingers
            near, far = ("as", "ad") if swapped else ("ad", "as")
            near_p, far_p = ("ps", "pd") if swapped else ("pd", "ps")
            entry["ad"] += params.get(near, 0.0)
            entry["as"] += params.get(far, 0.0)
            entry["pd"] += params.get(near_p, 0.0)
            entry["ps"] += params.get(far_p, 0.0)
            counts["mos_in"] += 1
        elif name[0] in "xX" and model_at is not None and MIM.match(fields[model_at]):
            nodes, params = split_params(fields[1:model_at] + fields[model_at + 1:])
            if len(nodes) != 2:
                raise ValueError(f"MIM with {len(nodes)} nodes: {line}")
            key = (fields[model_at], nodes[0], nodes[1], round(params["w"], 4), round(params["l"], 4))
            mim[key] = mim.get(key, 0.0) + params.get("m", 1.0)
            counts["mim_in"] += 1
        elif name[0] in "cC":
            first, second, value = fields[1], fields[2], number(fields[3])
            pair = tuple(sorted((first, second)))
            counts["cap_in"] += 1
            if first == second:
                continue
            if ground is not None and value < threshold and ground not in pair:
                for net in pair:
                    to_ground = tuple(sorted((net, ground)))
                    caps[to_ground] = caps.get(to_ground, 0.0) + value
                continue
            caps[pair] = caps.get(pair, 0.0) + value
        else:
            body.append(line)

    # Devices are written in an order of their own nets and sizes, not Magic's, because ngspice deals the mismatch
    # draws in netlist order and Magic's order moves with the drawing. A redrawn block of the same circuit then
    # keeps each device's draw.
    out = list(header)
    for index, ((model, gate, bulk, (drain, source), length, _), entry) in enumerate(sorted(mos.items())):
        out.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={fmt(entry['w'])} l={fmt(length)} "
                   f"nf={fmt(entry['nf'])} ad={fmt(entry['ad'])} as={fmt(entry['as'])} pd={fmt(entry['pd'])} "
                   f"ps={fmt(entry['ps'])}" + ("" if entry["mult"] == 1 else f" mult={fmt(entry['mult'])}"))
    for index, ((model, top, bottom, width, length), count) in enumerate(sorted(mim.items())):
        out.append(f"XC{index} {top} {bottom} {model} w={fmt(width)} l={fmt(length)} m={fmt(count)} "
                   f"mult={fmt(count)}")
    out.extend(body)
    for index, ((first, second), value) in enumerate(caps.items()):
        out.append(f"Cw{index} {first} {second} {value:.6e}")
    out.extend(footer)
    counts.update(mos_out=len(mos), mim_out=len(mim), cap_out=len(caps))
    return "\n".join(out) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--ground", help="net that takes the couplings below --threshold")
    parser.add_argument("--threshold", type=float, default=1e-15, help="F")
    args = parser.parse_args(argv)

    text, counts = merge(args.extracted.read_text(), args.ground, args.threshold)
    if counts["mos_in"] == 0:
        sys.exit(f"{args.extracted}: no MOSFET found")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(f"* Generated by layout/merge_fingers.py from {args.extracted}\n" + text)
    print(f"{counts['mos_in']} MOSFET fingers into {counts['mos_out']}, {counts['mim_in']} MIM units into "
          f"{counts['mim_out']}, {counts['cap_in']} wire capacitors into {counts['cap_out']}")


if __name__ == "__main__":
    main()
