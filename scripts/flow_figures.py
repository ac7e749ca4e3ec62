import argparse
import json
import os
import re

from waveform import DataError, print_figures, run

TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
SECTION = re.compile(r"== (setup|hold) (\S+)$")
SLACK = re.compile(r"\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)$")
CORNER = re.compile(r"Corner: (\S+)$")
DRC_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise DataError(f"{path} is not a text file") from None


def corner_slacks(path):
    """{(check, corner): [slack in ns of each path group]} from the report of worst paths."""
    lines = read_text(path).splitlines()
    while lines and not lines[0].strip():
        lines.pop(0)
    if not lines:
        raise DataError(f"{path} is empty")

    # TIME UNIT
    unit = re.fullmatch(r"time 1(ps|ns|us)", lines[0].strip())
    if not unit:
        raise DataError(f"{path} does not start with its time unit: {lines[0].strip()!r}")
    scale = TIME_UNITS[unit.group(1)]

    # SECTIONS
    sections = {}
    current = None
    for number, line in enumerate(lines[1:], start=2):
        if line.startswith("=="):
            header = SECTION.fullmatch(line.strip())
            if line.strip() == "== check_setup":
                current = "check_setup"
            elif header:
                current = header.groups()
            else:
                raise DataError(f"{path} line {number} is an unknown section: {line.strip()!r}")
            if current in sections:
                raise DataError(f"{path} line {number} repeats the section {line.strip()[3:]}")
            sections[current] = {"slacks": [], "starts": 0, "corners": set(), "lines": [], "line": number}
            continue
        if current is None:
            if line.strip():
                raise DataError(f"{path} line {number} stands before any section: {line.strip()!r}")
            continue
        section = sections[current]
        corner = CORNER.fullmatch(line.strip())
        if current == "check_setup":
            if line.strip():
                section["lines"].append(line.strip())
        elif line.startswith("Startpoint:"):
            section["starts"] += 1
        elif corner:
            section["corners"].add(corner.group(1))
        elif "slack" in line:
            found = SLACK.fullmatch(line)
            if not found:
                raise DataError(f"{path} line {number} is garbled: {line.strip()!r}")
            value = float(found.group(1)) * scale
            if (found.group(2) == "MET") != (value >= 0):
                raise DataError(f"{path} line {number} calls a slack of {found.group(1)} {found.group(2)}")
            section["slacks"].append(value)

    # CONSTRAINTS
    checked = sections.pop("check_setup", None)
    if checked is None:
        raise DataError(f"{path} has no section check_setup")
    if checked["lines"]:
        raise DataError(f"{path} check_setup finds the constraints incomplete: {' '.join(checked['lines'][:4])}")

    # PATHS OF EACH SECTION
    for (check, corner), section in sections.items():
        where = f"{path} section {check} {corner} (line {section['line']})"
        if not section["slacks"]:
            raise DataError(f"{where} holds no path with a slack")
        if section["starts"] != len(section["slacks"]):
            raise DataError(f"{where} has {section['starts']} paths but {len(section['slacks'])} slacks, "
                            "a path is cut short")
        if section["corners"] != {corner}:
            named = ", ".join(sorted(section["corners"])) or "none"
            raise DataError(f"{where} holds paths of the corners {named}")
    return {key: section["slacks"] for key, section in sections.items()}


def route_metrics(path):
    text = read_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise DataError(f"{path} is not valid JSON: {error.msg} at line {error.lineno}") from None
    if not isinstance(metrics, dict):
        raise DataError(f"{path} holds no table of metrics")
    counts = {}
    for key in (DRC_ERRORS, ANTENNA_NETS):
        if key not in metrics:
            raise DataError(f"{path} has no metric {key}")
        value = metrics[key]
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise DataError(f"{path} metric {key} is {value!r}, not a count")
        counts[key] = value
    return counts


def drc_count(path):
    """Violations listed by the detailed router, each with its sources and one bbox."""
    blocks = []
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            blocks.append([])
        elif not blocks or not line.startswith(("\tsrcs:", "\tbbox =", "\tcongestion information:")):
            raise DataError(f"{path} holds an unknown line: {line.strip()!r}")
        else:
            blocks[-1].append(line)
    for count, block in enumerate(blocks, start=1):
        if sum(line.startswith("\tbbox =") for line in block) != 1:
            raise DataError(f"{path} violation {count} has no single bbox line")
    return len(blocks)


def gds_drc_count(path):
    """Errors that Magic's full deck finds in the flattened GDS."""
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path} is empty")
    area = re.fullmatch(r"area_um2 (\d+(?:\.\d+)?)", lines[0])
    if not area:
        raise DataError(f"{path} does not start with the layout's area: {lines[0]!r}")
    if float(area.group(1)) <= 0:
        raise DataError(f"{path} comes from an empty layout")
    counted = 0
    for line in lines[1:-1]:
        rule = re.fullmatch(r"rule (\d+) (.+)", line)
        if not rule:
            raise DataError(f"{path} holds an unknown line: {line!r}")
        counted += int(rule.group(1))
    total = re.fullmatch(r"total (\d+)", lines[-1])
    if len(lines) < 2 or not total:
        raise DataError(f"{path} ends without its total, the check was cut short")
    if int(total.group(1)) != counted:
        raise DataError(f"{path} gives a total of {total.group(1)} but its rules add up to {counted}")
    return counted


def leakage_power(path):
    """Total leakage in W from OpenSTA's report_power."""
    lines = read_text(path).splitlines()
    header = [index for index, line in enumerate(lines) if line.split()[:4] == ["Group", "Internal", "Switching", "Leakage"]]
    if len(header) != 1:
        raise DataError(f"{path} holds {len(header)} power tables, expected one")
    totals = [line for line in lines[header[0]:] if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise DataError(f"{path} has no single Total row")
    fields = totals[0].split()
    try:
        leakage = float(fields[3])
    except (IndexError, ValueError):
        raise DataError(f"{path} Total row is garbled: {totals[0].strip()!r}") from None
    if leakage < 0 or leakage != leakage:
        raise DataError(f"{path} gives a leakage of {fields[3]}")
    return leakage


def main():
    parser = argparse.ArgumentParser(description="Violations and worst slacks of the routed controller")
    parser.add_argument("--reports", required=True, help="the flow's reports folder of the design")
    parser.add_argument("--logs", required=True, help="the flow's logs folder of the design")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    parser.add_argument("--leakage-supply", type=float, required=True,
                        help="supply of the Liberty that the leakage report read, V")
    args = parser.parse_args()

    # ROUTING
    metrics = route_metrics(os.path.join(args.logs, "5_2_route.json"))
    listed = drc_count(os.path.join(args.reports, "5_route_drc.rpt"))
    if listed != metrics[DRC_ERRORS]:
        raise DataError(f"the router's report lists {listed} violations and its metrics count "
                        f"{metrics[DRC_ERRORS]}")
    drawn = gds_drc_count(os.path.join(args.reports, "6_magic_drc.rpt"))

    # TIMING
    slacks = corner_slacks(os.path.join(args.reports, "6_corners.rpt"))
    worst = {}
    for check in ("setup", "hold"):
        for corner in args.corners:
            if (check, corner) not in slacks:
                raise DataError(f"the corner report has no {check} section for the corner {corner}")
        worst[check] = min(min(slacks[check, corner]) for corner in args.corners)

    # LEAKAGE
    leakage = leakage_power(os.path.join(args.reports, "6_leakage.rpt"))

    print_figures({
        "violations": listed + metrics[ANTENNA_NETS] + drawn,
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
        "leakage_ua": 1e6 * leakage / args.leakage_supply,
    })


if __name__ == "__main__":
    run("flow_figures", main)
