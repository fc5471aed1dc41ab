#!/usr/bin/env python3
# ----------------------------------------------------------------------
# results.py  datasheet result tables from a sign-off run
# ----------------------------------------------------------------------
"""Usage: results.py SIGNOFF_FOLDER RUN DATASHEET

SIGNOFF_FOLDER holds the folders that `signoff run` writes for each
configuration (isense, core, crossed). RUN names that run in the tables. The
tables replace the text between the lines '.. results CONFIG begin' and
'.. results CONFIG end' of DATASHEET.
"""

import csv
import json
import pathlib
import re
import sys
import tomllib

CONFIGS = {
    "isense": ["signoff/isense.limits.toml", "signoff/isense.toml"],
    "core": ["signoff/core.toml"],
    "crossed": ["signoff/crossed.toml"],
}

# fitted terms of the model bench, as written to model.json
MODEL_TERMS = (
    ("cs_ff",               "Cs",                       "fF"),
    ("cf_ff",               "Cf",                       "fF"),
    ("cp_ff",               "Cp, top plate to the rest", "fF"),
    ("coupling_sw_xn_ff",   "C(sw to xn)",              "fF"),
    ("a0",                  "A0",                       "V/V"),
    ("gbw_mhz",             "GBW, real load",           "MHz"),
    ("slew_v_per_us",       "SR, outp - outn",          "V/us"),
    ("ron_phi2_ohm",        "Ron of phi2",              "ohm"),
    ("tau_ns",              "tau",                      "ns"),
    ("offset_autozero_mv",  "Vaz, output",              "mV"),
    ("offset_injection_mv", "Vinj, output",             "mV"),
    ("ktc_uv",              "kT/C, input",              "uV rms"),
    ("sampled_uv",          "vs, sampled, input",       "uV rms"),
    ("hold_uv",             "vh, hold, input",          "uV rms"),
    ("gain",                "gain, 0 to 150 mV",        "V/V"),
    ("error_mv",            "model against transistors", "mV"),
)

# Command benches have no netlist of their own in the run folder.
COMMAND_SOURCES = {
    "logic": "RTL, Icarus",
    "flow": "routed sequencer, OpenROAD",
    "model": "model against extracted core, other cells schematic",
}


class ResultError(Exception):
    pass


# ======================================================================
# Limits and values
# ======================================================================

def read_config(paths):
    """Rows and corner names of a configuration."""
    rows, corners = [], []
    for path in paths:
        with open(path, "rb") as file:
            config = tomllib.load(file)
        rows += config.get("spec", [])
        corners += [corner["name"] for corner in config.get("corner", [])]
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise ResultError(f"row without name, figure or limit: {row}")
    if not corners:
        raise ResultError(f"no corners in {', '.join(paths)}")
    return rows, corners


def read_values(path, corners):
    """{row: [(corner, value)]} from a run's values.csv."""
    if not pathlib.Path(path).is_file():
        raise ResultError(f"no {path}")
    values = {}
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultError(f"{path}: no row, where and value columns")
        for record in reader:
            corner = re.split(r"[ ,]", record["where"].strip(), maxsplit=1)[0]
            if corner not in corners:
                raise ResultError(f"{path}: unknown corner in {record['where']!r}")
            try:
                value = float(record["value"])
            except ValueError:
                raise ResultError(f"{path}: value {record['value']!r} of {record['row']}") from None
            values.setdefault(record["row"], []).append((corner, value))
    return values


# ======================================================================
# Worst value and margin
# ======================================================================

def margin(value, row):
    """Distance to the nearer limit, negative when the value is outside."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def worst(values, row):
    if not values:
        raise ResultError(f"no value of {row['name']}")
    return min(values, key=lambda value: margin(value, row))


# ======================================================================
# Source of each figure
# ======================================================================

def source(folder, bench):
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    netlists = sorted(pathlib.Path(folder, "spec", bench).glob("*/cells.spice"))
    if not netlists:
        raise ResultError(f"no netlist of bench {bench} under {folder}")
    extracted = any("extracted by Magic" in path.read_text(errors="replace")[:2000] for path in netlists)
    return "extracted core, other cells schematic" if extracted else "schematic"


# ======================================================================
# Tables
# ======================================================================

def number(value):
    return f"{value:.5g}"


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " ".join(parts + [unit]).strip()


def table(folder, rows, corners, values, run, core_layout=False):
    header = ["row", "limit", *corners, "margin", "source", "run"]
    lines = []
    for row in rows:
        found = values.get(row["name"], [])
        cells = [row["name"], limit_text(row)]
        for corner in corners:
            at_corner = [value for where, value in found if where == corner]
            cells.append(number(worst(at_corner, row)) if at_corner else "")
        if found:
            cells.append(number(margin(worst([value for _, value in found], row), row)))
            if core_layout:
                cells.append("extracted core")
            else:
                cells.append(source(folder, row["figure"].split(".")[0]))
            cells.append(run)
        else:
            cells += ["not measured", "", run]
        lines.append(cells)

    return aligned(header, lines)


def model_table(folder, corners):
    """Fitted terms of the model at each corner, from the model bench's model.json."""
    fits = {}
    for corner in corners:
        path = pathlib.Path(folder, "spec", "model", corner, "model.json")
        if not path.is_file():
            raise ResultError(f"no {path}")
        try:
            fits[corner] = json.loads(path.read_text())["figures"]
        except (ValueError, KeyError) as error:
            raise ResultError(f"{path}: {error}") from None
    header = ["term", "unit", *corners]
    lines = []
    for key, label, unit in MODEL_TERMS:
        cells = [label, unit]
        for corner in corners:
            if key not in fits[corner]:
                raise ResultError(f"no {key} in the model fit at {corner}")
            cells.append(number(float(fits[corner][key])))
        lines.append(cells)
    return aligned(header, lines)


def aligned(header, lines):
    widths = [max(len(cells[column]) for cells in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule]
    for cells in lines:
        text.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    text.append(rule)
    return text


def replace_block(text, config, block):
    begin, end = f".. results {config} begin", f".. results {config} end"
    lines = text.split("\n")
    if lines.count(begin) != 1 or lines.count(end) != 1:
        raise ResultError(f"the datasheet needs one '{begin}' and one '{end}' line")
    first, last = lines.index(begin), lines.index(end)
    if last < first:
        raise ResultError(f"'{end}' comes before '{begin}'")
    return "\n".join(lines[:first + 1] + [""] + block + [""] + lines[last:])


def main(signoff_folder, run, datasheet):
    text = pathlib.Path(datasheet).read_text()
    for config, limit_files in CONFIGS.items():
        folder = pathlib.Path(signoff_folder, config)
        rows, corners = read_config(limit_files)
        values = read_values(folder / "spec" / "values.csv", corners)
        block = table(folder, rows, corners, values, run, core_layout=config == "core")
        text = replace_block(text, config, block)
        if config == "isense":
            text = replace_block(text, "model", model_table(folder, corners))
    pathlib.Path(datasheet).write_text(text)
    print(f"tables of {run} written to {datasheet}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (ResultError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"Error: {error}")
        sys.exit(1)
