#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# merge_parallel.py   Parallel devices of an extracted netlist merged
# -----------------------------------------------------------------------------
"""Merge the parallel kit MOS and MIM devices of a flat extracted netlist into one device with m.

Usage: merge_parallel.py IN OUT

A flat netlist holds only kit devices. MOS and MIM devices merge when their model, nodes and
parameters are all equal. A MOS device whose drain and source are exchanged is the same device,
with its ad and as, and pd and ps, exchanged too. ngspice honours m only on these models: on the
kit's xhigh_po poly resistor it scales the mismatch and not the current, so every other kit device
(the poly resistors) is written out once for each device it stands for, without m. Wiring
capacitors and resistors, and every other line, are copied unchanged. The simulator then
evaluates each bit of a bank's switches and MIM units once in place of once for every unit cell,
as LVS merges them.
"""
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
MERGED = re.compile(r"sky130_fd_pr__([np]fet_|cap_mim_)")   # the models whose m ngspice honours
PAIRS = (("ad", "as"), ("pd", "ps"))


class NetlistError(Exception):
    pass


def parse_device(line, number):
    """(name, nodes, model, parameters) of a kit device line X..."""
    words = line.split()
    at = next((k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
    if at is None or at < 2:
        raise NetlistError(f"line {number}: no kit model in '{line}'")
    parameters = {}
    for word in words[at + 1:]:
        if "=" not in word:
            raise NetlistError(f"line {number}: '{word}' is no name=value")
        name, value = word.split("=", 1)
        parameters[name.lower()] = value
    return words[0], words[1:at], words[at], parameters


def normal(nodes, model, parameters):
    """A MOS device with its lower-named terminal of drain and source first."""
    if MOS.match(model) and len(nodes) == 4 and nodes[2] < nodes[0]:
        nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
        parameters = dict(parameters)
        for one, other in PAIRS:
            if one in parameters or other in parameters:
                parameters[one], parameters[other] = parameters.get(other), parameters.get(one)
                parameters = {k: v for k, v in parameters.items() if v is not None}
    return nodes, parameters


def apart(name, nodes, model, parameters, count, number):
    """COUNT devices, each without m, for a device whose model ignores m."""
    if count != int(count) or count < 1:
        raise NetlistError(f"line {number}: m={count:g} on {model} is no whole number of devices")
    values = " ".join(f"{k}={v}" for k, v in parameters.items() if k != "m")
    return [f"{name if k == 0 else f'{name}_{k + 1}'} {' '.join(nodes)} {model} {values}".rstrip()
            for k in range(int(count))]


def merge(lines):
    """The lines with every group of parallel MOS or MIM devices written once, in the order first
    seen, at the end of its subcircuit; every other kit device written out where it stands."""
    out, groups, order = [], {}, []
    inside = False
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        head = line.split(None, 1)[0].lower() if line.strip() else ""
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            for key in order:
                name, nodes, model, parameters, count = groups[key]
                values = " ".join(f"{k}={v}" for k, v in parameters.items() if k != "m")
                out.append(f"{name} {' '.join(nodes)} {model} {values} m={count:g}")
            groups, order, inside = {}, [], False
        if inside and head.startswith("x"):
            name, nodes, model, parameters = parse_device(line, number)
            nodes, parameters = normal(nodes, model, parameters)
            count = float(parameters.get("m", "1"))
            if not MERGED.match(model):
                out += apart(name, nodes, model, parameters, count, number)
                continue
            key = (model, tuple(nodes), tuple(sorted((k, v) for k, v in parameters.items() if k != "m")))
            if key in groups:
                groups[key][4] += count
            else:
                groups[key] = [name, nodes, model, parameters, count]
                order.append(key)
            continue
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        out.append(line)
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    return out


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    try:
        with open(argv[1]) as source:
            lines = source.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]} holds no .subckt")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_parallel: {error}")
    before = sum(1 for line in lines if line[:1].lower() == "x" and "sky130_fd_pr__" in line)
    after = sum(1 for line in merged if line[:1].lower() == "x" and "sky130_fd_pr__" in line)
    merged.insert(0, f"* parallel MOS and MIM devices merged by layout/merge_parallel.py: {before} kit devices "
                     f"as {after}, poly resistors apart")
    with open(argv[2], "w") as target:
        target.write("\n".join(merged) + "\n")
    print(f"merge_parallel: {before} kit devices as {after}")


if __name__ == "__main__":
    main(sys.argv)
