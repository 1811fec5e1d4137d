"""Joins the fingers of each extracted transistor back into one multi-finger device.

Magic writes every finger of a drawn device as a transistor of its own, so the drawn core
simulates as several hundred devices where the schematic has sixty. Fingers with the same
model, length, gate and bulk whose source and drain lie on the same two nets are one
device with the summed width, nf set to their count, and the junction areas and perimeters
summed on the side where each finger's drain or source lies. Every capacitor, resistor and
net stays as extracted.

python3 -m maisa.merge_fingers EXTRACTED MERGED
"""

import re
import sys

from maisa.kit import logical_lines
from maisa.waveform import MeasureError, exit_status

SUMMED = ("w", "ad", "as", "pd", "ps")


def number(text):
    """A SPICE number with its scale suffix, as Magic writes them (k, m, u, n, p, f)."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise MeasureError(f"cannot read the number {text}")
    scale = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get(match[2], 1.0)


def transistor(line):
    """(name, drain, gate, source, bulk, model, parameters) of a kit transistor line, else None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or not re.fullmatch(r"sky130_fd_pr__\w*fet\w*", fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise MeasureError(f"{fields[0]}: cannot read the parameter {field}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise MeasureError(f"{fields[0]}: no {key}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merge(text):
    """The netlist with parallel fingers joined; also the transistor counts before and after."""
    out, groups, order, before = [], {}, [], 0
    inside = False
    for line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            for key in order:
                out.append(joined(groups[key]))
            groups, order, inside = {}, [], False
        parsed = transistor(line) if inside else None
        if parsed is None:
            out.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, parameters = parsed
        key = (model, number(parameters["l"]), gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                           "model": model, "l": parameters["l"], "count": 0,
                           **{field: 0.0 for field in SUMMED}}
            order.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["count"] += int(number(parameters.get("nf", "1")))
        group["w"] += number(parameters["w"])
        for side, other in (("d", "s"), ("s", "d")):
            take = other if flipped else side
            group[f"a{side}"] += number(parameters.get(f"a{take}", "0"))
            group[f"p{side}"] += number(parameters.get(f"p{take}", "0"))
    if inside:
        raise MeasureError("a subcircuit has no .ends")
    after = sum(1 for line in out if transistor(line))
    if before == 0:
        raise MeasureError("no transistor in the netlist")
    return "\n".join(out) + "\n", before, after


def joined(group):
    return (f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} {group['model']} "
            f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} "
            f"w={group['w']:.6g} l={group['l']} nf={group['count']}")


def run(source, target):
    with open(source) as handle:
        text, before, after = merge(handle.read())
    with open(target, "w") as handle:
        handle.write(text)
    print(f"{before} extracted transistors joined into {after}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m maisa.merge_fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    return exit_status(run, *argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
