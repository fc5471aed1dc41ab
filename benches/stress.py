#!/usr/bin/env python3
# ----------------------------------------------------------------------
# stress.py  worst voltage across any two terminals of hv devices
# ----------------------------------------------------------------------
"""Reads a bench's ngspice raw file and its netlist, and prints stress_v.

Usage: stress.py RAW NETLIST [NETLIST ...] --under INSTANCE [--under INSTANCE ...]
       stress.py --save NETLIST [NETLIST ...] --under INSTANCE [--flat CELL ...]

With --save it writes the .save cards of every hv terminal instead, so
that the bench keeps only those nodes. --flat names the nets inside each
instance of CELL as its extracted netlist does, one level with '/' as '_'.
"""

import argparse
import itertools
import re
import sys

import numpy as np

HV_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUND = ("0", "gnd", "vss!", "gnd!")

# Kit devices that are no hv MOS and carry no stress row of their own
KIT_DEVICES = (
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_svaricap",
    "rppd", "rsil", "rhigh", "rparasitic",
    "cap_cmim", "cap_rfcmim", "cparasitic",
    "pnpmpa", "npn13g2", "npn13g2l", "npn13g2v", "npn13g2_5t", "npn13g2l_5t", "npn13g2v_5t",
    "dantenna", "dpantenna", "schottky_nbl1", "ddnwpsub", "dpwdnw", "isolbox",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
    "nmoscl_2", "nmoscl_4", "ntap1", "ptap1", "bondpad",
)


class MeasureError(Exception):
    pass


# ======================================================================
# Netlist
# ======================================================================

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|\s;|^;", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_netlist(texts):
    """Subcircuits as {name: (ports, [(instance, nodes, model)])} and the top-level instances."""
    subcircuits, top, current, control = {}, [], None, False
    for line in itertools.chain.from_iterable(map(logical_lines, texts)):
        words = line.split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        if control:
            continue
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = subcircuits[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif words[0][0] in "xm":
            positional = [word for word in words[1:] if "=" not in word and word != "params:"]
            if len(positional) < 2:
                raise MeasureError(f"instance line without nodes: {line}")
            entry = (words[0], positional[:-1], positional[-1])
            (current[1] if current else top).append(entry)
    return subcircuits, top


def hv_devices(subcircuits, top, under, flat=()):
    """Flattened (name, [d, g, s, b]) of every hv device below the named top-level instances.

    Nets inside an instance of a cell in flat are named as in its extracted
    netlist, one level below the instance, with '_' between the levels.
    """
    found = []

    def walk(instances, path, mapping, joint):
        for name, nodes, model in instances:
            flat_nodes = [node if node in GROUND else mapping.get(node, f"{path}{node}") for node in nodes]
            if model in HV_DEVICES:
                if len(flat_nodes) != 4:
                    raise MeasureError(f"{path}{name} has {len(flat_nodes)} terminals")
                found.append((f"{path}{name}", flat_nodes))
            elif model in subcircuits:
                ports, children = subcircuits[model]
                if len(ports) != len(flat_nodes):
                    raise MeasureError(f"{path}{name} gives {len(flat_nodes)} nodes to {model}, which has {len(ports)} ports")
                inner = f"{path}{name}{joint}"
                walk(children, inner, dict(zip(ports, flat_nodes)), "_" if model in flat or joint == "_" else ".")
            elif name[0] == "x" and model not in KIT_DEVICES:
                raise MeasureError(f"{path}{name} is an instance of {model}, which is no hv device, kit device or subcircuit of the netlist")

    for instance in under:
        chosen = [entry for entry in top if entry[0] == instance.lower()]
        if not chosen:
            raise MeasureError(f"no top-level instance {instance}")
        model = chosen[0][2]
        if model not in subcircuits:
            raise MeasureError(f"{instance} is an instance of {model}, which is no subcircuit of the netlist")
        walk(chosen, "", {}, ".")
    if not found:
        raise MeasureError(f"no hv device below {', '.join(under)}")
    return found


# ======================================================================
# Raw file
# ======================================================================

def read_raw(path):
    """{vector name: samples} of an ngspice raw file, binary or ASCII, real data."""
    with open(path, "rb") as file:
        data = file.read()
    header, names, count, points, kind = {}, [], None, None, None
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise MeasureError(f"{path}: header ends early")
        line = data[offset:end].decode("latin-1")
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise MeasureError(f"{path}: complex data")
        if key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(count or 0):
                end = data.find(b"\n", offset)
                names.append(data[offset:end].decode("latin-1").split()[1].lower())
                offset = end + 1
        elif key in ("binary", "values"):
            kind = key
            break
        header[key] = line
    if not count or not points or len(names) != count:
        raise MeasureError(f"{path}: header lacks variables or points")
    if kind == "binary":
        if len(data) - offset != 8 * count * points:
            raise MeasureError(f"{path}: {(len(data) - offset) // 8} values, expected {count * points}")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=offset)
        table = values.reshape(points, count)
    else:
        numbers = re.findall(rb"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", data[offset:])
        if len(numbers) != points * (count + 1):
            raise MeasureError(f"{path}: {len(numbers)} numbers, expected {points * (count + 1)}")
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    vectors = {}
    for index, name in enumerate(names):
        vectors[re.sub(r"^v\((.*)\)$", r"\1", name)] = table[:, index]
    return vectors


# ======================================================================
# Stress
# ======================================================================

def worst_stress(devices, vectors):
    """(volts, device, terminal pair) of the largest |V(a) - V(b)| over time."""
    length = len(next(iter(vectors.values())))
    zero = np.zeros(length)
    worst = (-1.0, "", "")
    for name, nodes in devices:
        waves = []
        for node in nodes:
            if node in GROUND:
                waves.append(zero)
            elif node in vectors:
                waves.append(vectors[node])
            else:
                raise MeasureError(f"no voltage for node {node} of {name}")
        for (first, a), (second, b) in itertools.combinations(zip("dgsb", waves), 2):
            peak = float(np.max(np.abs(a - b)))
            if not np.isfinite(peak):
                raise MeasureError(f"{name}: voltage is not finite")
            if peak > worst[0]:
                worst = (peak, name, first + second)
    return worst


def save_cards(devices):
    nodes = sorted({node for _, terminals in devices for node in terminals if node not in GROUND})
    return "".join(f".save v({node})\n" for node in nodes)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--under", action="append", required=True)
    parser.add_argument("--save", action="store_true")
    parser.add_argument("--flat", action="append", default=[])
    options = parser.parse_args(arguments)
    raw, netlists = (None, options.files) if options.save else (options.files[0], options.files[1:])
    try:
        if not netlists:
            raise MeasureError("no netlist given")
        if options.flat and not options.save:
            raise MeasureError("--flat only names the saved nets; the simulated netlist names its own")
        texts = []
        for path in netlists:
            with open(path, encoding="latin-1") as file:
                texts.append(file.read())
        flat = [cell.lower() for cell in options.flat]
        devices = hv_devices(*read_netlist(texts), options.under, flat)
        if options.save:
            print(f"* hv terminals below {', '.join(options.under)}, written by benches/stress.py --save")
            print(save_cards(devices), end="")
            return 0
        volts, device, pair = worst_stress(devices, read_raw(raw))
    except (OSError, ValueError, MeasureError) as error:
        print(f"Error: stress: {error}")
        return 1
    print(f"stress_v = {volts:.4f}")
    print(f"* worst at {device}, terminals {pair}, of {len(devices)} hv devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
