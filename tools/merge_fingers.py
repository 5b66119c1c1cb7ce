#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted subcircuit into one device a group.

Magic writes one device a finger, so the drawn mirror's fingers slowed every top-level
transient about threefold. Fingers with the same terminals, model, length and finger width
are written as one finger of that size with m and the kit's mult set to their count, shorted
dummies are dropped, and parallel capacitors between the same two nets are summed. An nf
device of the summed width is not used, because the kit's threshold correction takes the
device width and would treat 2.5 um fingers as one wide device. The kit scales its mismatch
draw by the square root of mult, so a group keeps the spread of its whole area. A net that only capacitors touch (a floating dummy's diffusion
or poly) is replaced by the equivalent capacitors between its neighbours, which is exact for
a node that carries no other current.

No LVS sees the merged netlist, so it is read back and compared with Magic's: each class of
model, length and terminals must keep its summed width times m, else the file is removed and
the run fails.
"""
import argparse
import sys
from pathlib import Path

class NetlistError(RuntimeError):
    pass


def parameters(words, number):
    values = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"line {number}: '{word}' is not a parameter")
        name, value = word.split("=", 1)
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {number}: '{word}' is not a number") from None
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in values:
            raise NetlistError(f"line {number}: no {name}")
    return values


def merge(text, cell):
    """The netlist with the subcircuit `cell` merged, and the counts before and after."""
    lines, devices, capacitors, header = [], {}, {}, []
    inside, seen, before = False, False, 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            header = words[2:]
        if not inside:
            lines.append(line)
            continue

        if words and words[0][0] in "Xx" and not line.startswith(".subckt"):
            if len(words) < 7:
                raise NetlistError(f"line {number}: a device needs four nets, a model and its sizes")
            drain, gate, source, body, model = words[1:6]
            sizes = parameters(words[6:], number)
            before += 1
            if drain == gate == source == body:
                continue
            drain, source = sorted((drain, source))
            key = (drain, gate, source, body, model, sizes["l"], sizes["w"])
            group = devices.setdefault(key, {"fingers": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            group["fingers"] += 1
            for name in ("ad", "as", "pd", "ps"):
                group[name] += sizes[name]
        elif words and words[0][0] in "Cc":
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nets and a value")
            try:
                value = float(words[3])
            except ValueError:
                raise NetlistError(f"line {number}: '{words[3]}' is not a capacitance") from None
            pair = tuple(sorted(words[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + value
        elif words and words[0].lower() == ".ends":
            kept = {net for key in devices for net in key[:4]} | set(header)
            capacitors = without_floating_nets(capacitors, kept)
            lines.extend(device_lines(devices))
            lines.extend(f"Cw{index} {first} {second} {value:.6g}"
                         for index, ((first, second), value) in enumerate(capacitors.items()))
            lines.append(line)
            inside = False
        else:
            lines.append(line)
    if not seen:
        raise NetlistError(f"no subcircuit {cell}")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    after = sum(1 for line in lines if line.startswith("X") and " mult=" in line)
    return "\n".join(lines) + "\n", before, after


def without_floating_nets(capacitors, kept):
    """Star-mesh reduction of every net that is not in `kept`: C_ij = C_i C_j / sum of its C."""
    capacitors = dict(capacitors)
    floating = {net for pair in capacitors for net in pair} - kept
    for net in sorted(floating):
        star = {}
        for pair in [pair for pair in capacitors if net in pair]:
            other = pair[0] if pair[1] == net else pair[1]
            value = capacitors.pop(pair)
            if other != net:
                star[other] = star.get(other, 0.0) + value
        total = sum(star.values())
        others = sorted(star)
        for index, first in enumerate(others):
            for second in others[index + 1:]:
                pair = (first, second)
                capacitors[pair] = capacitors.get(pair, 0.0) + star[first] * star[second] / total
    return capacitors


def device_lines(devices):
    for index, ((drain, gate, source, body, model, length, width), group) in enumerate(devices.items()):
        fingers = group["fingers"]
        yield (f"X{index} {drain} {gate} {source} {body} {model} w={width:.6g} l={length:.6g} "
               f"m={fingers} mult={fingers} ad={group['ad'] / fingers:.6g} as={group['as'] / fingers:.6g} "
               f"pd={group['pd'] / fingers:.6g} ps={group['ps'] / fingers:.6g}")


def device_totals(text, cell):
    """Summed width times m of each device class of `cell`: model, length, gate, body and the
    unordered drain and source. Devices with every terminal on one net are counted apart, as the
    merge drops them. Returns (totals, shorted)."""
    totals, shorted, inside, seen = {}, 0, False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0][0] not in "Xx":
            continue
        if len(words) < 7:
            raise NetlistError(f"line {number}: a device needs four nets, a model and its sizes")
        drain, gate, source, body, model = words[1:6]
        sizes = parameters(words[6:], number)
        count = sizes.get("m", 1.0)
        if sizes.get("mult", count) != count:
            raise NetlistError(f"line {number}: m and mult differ")
        if drain == gate == source == body:
            shorted += 1
            continue
        key = (model, sizes["l"], gate, body, tuple(sorted((drain, source))))
        totals[key] = totals.get(key, 0.0) + sizes["w"] * count
    if not seen:
        raise NetlistError(f"no subcircuit {cell}")
    return totals, shorted


def differences(extracted, merged, cell):
    """Each device class whose summed width times m differs between the two netlists (within 1e-6
    of a relative part), as a line of text. An empty list means the merge kept every device."""
    before, _ = device_totals(extracted, cell)
    after, left = device_totals(merged, cell)
    found = [] if not left else [f"{left} shorted devices were kept"]
    for key in sorted(set(before) | set(after), key=str):
        old, new = before.get(key, 0.0), after.get(key, 0.0)
        if abs(old - new) > 1e-6 * max(abs(old), abs(new)):
            model, length, gate, body, (drain, source) = key
            found.append(f"{model} l={length:g} gate {gate} body {body} between {drain} and {source}: "
                         f"w times m {old:g} in the extraction, {new:g} merged")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--cell", default="mirror")
    arguments = parser.parse_args()
    if not arguments.extracted.is_file():
        sys.exit(f"merge_fingers: {arguments.extracted} is missing")
    try:
        text, before, after = merge(arguments.extracted.read_text(), arguments.cell)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {arguments.extracted}: {error}")
    arguments.merged.write_text("* generated by tools/merge_fingers.py from " + arguments.extracted.name + "\n" + text)

    # read back what was written, so the file that the benches include is the one compared
    try:
        found = differences(arguments.extracted.read_text(), arguments.merged.read_text(), arguments.cell)
    except NetlistError as error:
        found = [str(error)]
    if found:
        arguments.merged.unlink()
        sys.exit(f"merge_fingers: {arguments.merged} differs from {arguments.extracted}:\n  " + "\n  ".join(found))
    _, shorted = device_totals(arguments.extracted.read_text(), arguments.cell)
    print(f"{arguments.cell}: {before} extracted devices written as {after}; every device class keeps its "
          f"width times m ({shorted} shorted dummies dropped)")


if __name__ == "__main__":
    main()
