# ----------------------------------------------------------------------
# reports.py  figures of the sequencer's flow from its own reports
# ----------------------------------------------------------------------
import decimal
import json
import pathlib
import re
import sys

STAGE = pathlib.Path("ihp-sg13g2") / "sequencer" / "base"
CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}

HEADING = re.compile(r"^finish (\S+) report_checks -path_delay (\S+)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
NUMBER = re.compile(r"^\d+(\.\d+)?$")


class ReportError(Exception):
    pass


# ======================================================================
# Routing violations
# ======================================================================

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def route_violations(path):
    """Routing DRC plus antenna violations from the detailed route metrics."""
    try:
        metrics = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")

    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


# ======================================================================
# Slack at each corner
# ======================================================================

def split_sections(text, path):
    sections = {}
    current = None
    for line in text.splitlines():
        match = HEADING.match(line)
        if match:
            key = match.groups()
            if key in sections:
                raise ReportError(f"{path}: section {' '.join(key)} appears twice")
            sections[key] = current = []
        elif current is not None:
            current.append(line)
    return sections


def path_slack(lines, corner, delay, path):
    found = {}
    slacks = []
    for line in lines:
        for field in ("Path Type", "Corner"):
            if line.startswith(field + ":"):
                found[field] = line.split(":", 1)[1].strip()
        match = SLACK.match(line)
        if match:
            value = decimal.Decimal(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"{path}: slack {value} marked {match.group(2)}")
            slacks.append(value)

    where = f"{path}: {corner} {delay}"
    if found.get("Corner") != corner:
        raise ReportError(f"{where}: path of corner {found.get('Corner')}")
    if found.get("Path Type") != delay:
        raise ReportError(f"{where}: path of type {found.get('Path Type')}")
    if len(slacks) != 1:
        raise ReportError(f"{where}: {len(slacks)} slack lines in one path")
    return slacks[0]


def corner_slacks(path):
    """Worst setup and hold slack (ns) at each corner, keyed (check, corner)."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    sections = split_sections(text, path)

    slacks = {}
    for corner in CORNERS:
        for delay, check in CHECKS.items():
            lines = sections.get((corner, delay))
            if lines is None:
                raise ReportError(f"{path}: no section for {corner} {delay}")

            # One block for each path group
            starts = [index for index, line in enumerate(lines) if line.startswith("Startpoint:")]
            if not starts:
                raise ReportError(f"{path}: no path for {corner} {delay}")
            blocks = [lines[start:end] for start, end in zip(starts, starts[1:] + [len(lines)])]
            slacks[check, corner] = min(path_slack(block, corner, delay, path) for block in blocks)
    return slacks


# ======================================================================
# Derate
# ======================================================================

SIDES = ("early", "late")
KINDS = ("cell_delay", "net_delay")
QUALIFIERS = ("clock", "data", "rise", "fall")


def sdc_commands(text):
    joined = re.sub(r"\\\n", " ", text)
    for line in joined.splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            yield line.split()


def derate_pct(path):
    """Smallest early or late derate on cells and nets, in percent."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None

    margins = []
    covered = set()
    for words in sdc_commands(text):
        if words[0] != "set_timing_derate":
            continue
        flags = [word[1:] for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if NUMBER.match(word)]
        objects = [word for word in words[1:] if not word.startswith("-") and not NUMBER.match(word)]
        unknown = set(flags) - set(SIDES + KINDS + QUALIFIERS + ("cell_check",))
        if unknown or len(values) != 1:
            raise ReportError(f"{path}: cannot read {' '.join(words)}")

        # Derates of single instances leave the global figure alone.
        if objects:
            continue
        kinds = [kind for kind in KINDS if kind in flags]
        if not kinds and "cell_check" in flags:
            continue
        kinds = kinds or list(KINDS)
        sides = [side for side in SIDES if side in flags] or list(SIDES)

        factor = decimal.Decimal(values[0])
        for side in sides:
            margins.append((1 - factor if side == "early" else factor - 1) * 100)
            if not set(QUALIFIERS) & set(flags):
                covered.update((side, kind) for kind in kinds)

    missing = [f"{side} {kind}" for side in SIDES for kind in KINDS if (side, kind) not in covered]
    if missing:
        raise ReportError(f"{path}: no derate for {', '.join(missing)}")
    return min(margins)


# ======================================================================
# Figures
# ======================================================================

def figures(work):
    work = pathlib.Path(work)
    slacks = corner_slacks(work / "reports" / STAGE / "6_finish_corners.rpt")
    values = {
        "violations": route_violations(work / "logs" / STAGE / "5_2_route.json"),
        "derate_pct": derate_pct(work / "results" / STAGE / "6_1_fill.sdc"),
    }
    for corner in CORNERS:
        for check in CHECKS.values():
            values[f"{check}_slack_{corner}_ns"] = slacks[check, corner]
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: reports.py WORK", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except ReportError as error:
        print(f"reports.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
