#!/usr/bin/env python3
"""Core extraction with each capacitor gate counted once

Generator of build/extracted/himosc_core_own.spice, which is never committed. It copies Magic's
netlist of himosc_core and takes out of the vcap-to-VSS capacitance the gate area of every
device of the timing capacitor, 87.433 aF/um2 times W times L. The kit's Magic rules give area
capacitance to the alias allpoly, which holds the transistor types, so each gate area is counted
a second time as poly-to-well or poly-to-substrate capacitance, while the MOS model already holds
it. The rules' perimeter term (44.537 aF/um) lands on no gate edge, only on the poly around the
channel, which the model does not hold, so it stays.

It then drops every MOS device whose four terminals sit on one net (a dummy, which carries no
current and whose capacitances join a net to itself) and writes identical devices in parallel
(same model, size and nets, drain and source either way round) as one device with m, their
diffusion areas and perimeters averaged. The kit scales a device's current, charge and mismatch
with m, so the circuit is the same and the simulation evaluates fewer devices.
"""

import sys

GATE_AREA_F_PER_UM2 = 87.433e-18
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ExtractionError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale letter."""
    text = text.lower()
    if text.endswith("meg"):
        return float(text[:-3]) * 1e6
    suffix = text[-1] if text[-1] in SCALE else ""
    return float(text[:len(text) - len(suffix)]) * SCALE[suffix]


def parameters(fields):
    return {key.lower(): val for key, _, val in (field.partition("=") for field in fields if "=" in field)}


def capacitor_gate(fields, plate, ground):
    """Gate area of one timing-capacitor device in um2, or None for any other line."""
    if fields[0][:1].upper() != "X" or len(fields) < 6:
        return None
    drain, gate, source, bulk, model = fields[1:6]
    inversion_pmos = model == "sg13_hv_pmos" and gate == ground and drain == source == bulk == plate
    nmos = model == "sg13_hv_nmos" and gate == plate and drain == source == bulk == ground
    if not (inversion_pmos or nmos):
        return None
    size = parameters(fields[6:])
    return value(size["w"]) * value(size["l"]) * 1e12


def between(fields, plate, ground):
    return fields[0][:1].upper() == "C" and {fields[1], fields[2]} == {plate, ground}


def own_extraction(lines, plate="vcap", ground="VSS"):
    """The netlist lines with the gate areas taken out, and what was taken."""
    gates = [area for area in (capacitor_gate(line.split(), plate, ground) for line in lines if line.strip())
             if area is not None]
    if not gates:
        raise ExtractionError(f"no capacitor device between {plate} and {ground}")
    removed = GATE_AREA_F_PER_UM2 * sum(gates)
    caps = [index for index, line in enumerate(lines) if line.strip() and between(line.split(), plate, ground)]
    if len(caps) != 1:
        raise ExtractionError(f"{len(caps)} capacitors between {plate} and {ground}, one expected")
    fields = lines[caps[0]].split()
    before = value(fields[3])
    after = before - removed
    if after <= 0:
        raise ExtractionError(f"{removed * 1e15:.2f} fF of gate area is more than the {before * 1e15:.2f} fF extracted")
    out = list(lines)
    out[caps[0]] = " ".join(fields[:3] + [f"{after:.6g}"] + fields[4:]) + "\n"
    return out, len(gates), removed, before, after


MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
DIFFUSION = ("ad", "as", "pd", "ps")


def mos_fields(line):
    """Name, nets, model and parameters of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][:1].upper() != "X" or fields[5] not in MOS_MODELS:
        return None
    return fields[0], fields[1:5], fields[5], fields[6:]


def merge_parallel(lines):
    """The lines with dummies dropped and parallel devices merged, and the counts of each."""
    groups, order, dummies = {}, [], 0
    for index, line in enumerate(lines):
        device = mos_fields(line)
        if device is None:
            order.append(index)
            continue
        name, (drain, gate, source, bulk), model, rest = device
        if drain == gate == source == bulk:
            dummies += 1
            continue
        size = parameters(rest)
        if "m" in size and value(size["m"]) != 1:
            raise ExtractionError(f"{name} already has m={size['m']}")
        others = tuple(sorted((key, val) for key, val in size.items() if key not in DIFFUSION))

        # The kit computes a diffusion area given as zero, so only like devices merge.
        computed = tuple(sorted(((drain, value(size.get("ad", "0")) == 0), (source, value(size.get("as", "0")) == 0))))
        key = (model, tuple(sorted((drain, source))), gate, bulk, others, computed)
        if key not in groups:
            groups[key] = []
            order.append(key)
        swapped = bool(groups[key]) and groups[key][0][1][0] != drain
        groups[key].append((name, (drain, gate, source, bulk), model, size, swapped))
    out, merged = [], 0
    for item in order:
        if not isinstance(item, tuple):
            out.append(lines[item])
            continue
        members = groups[item]
        name, nets, model, size, _ = members[0]
        if len(members) > 1:
            merged += len(members) - 1
            size = dict(size)
            for key in DIFFUSION:
                if key not in size:
                    continue
                twin = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
                total = sum(value(member[3][twin if member[4] else key]) for member in members)
                size[key] = f"{total / len(members):.6g}"
            size["m"] = str(len(members))
        fields = [name, *nets, model] + [f"{key}={val}" for key, val in size.items()]
        out.append(" ".join(fields) + "\n")
    return out, dummies, merged


def main(argv):
    if len(argv) != 3:
        print("usage: core_extraction.py MAGIC_NETLIST OWN_NETLIST", file=sys.stderr)
        return 2
    with open(argv[1], encoding="utf-8") as handle:
        lines = handle.readlines()
    print(f"reading {argv[1]}")
    try:
        out, devices, removed, before, after = own_extraction(lines)
    except ExtractionError as error:
        print(f"core_extraction: {error}", file=sys.stderr)
        return 1
    print(f"{devices} capacitor devices, {removed * 1e15:.2f} fF of gate area removed from vcap to VSS")
    print(f"vcap to VSS: {before * 1e15:.2f} fF in Magic's netlist, {after * 1e15:.2f} fF here")
    try:
        out, dummies, merged = merge_parallel(out)
    except ExtractionError as error:
        print(f"core_extraction: {error}", file=sys.stderr)
        return 1
    kept = sum(1 for line in out if mos_fields(line) is not None)
    print(f"{dummies} dummy devices dropped, {merged} parallel devices merged, {kept} MOS devices left")
    header = (f"* generated by layout/core_extraction.py from {argv[1]}: each capacitor gate counted once,"
              " dummies dropped, parallel devices merged\n")
    with open(argv[2], "w", encoding="utf-8") as handle:
        handle.write(header)
        handle.writelines(out)
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
