#!/usr/bin/env python3
# ============================================================================
# flow.py -- counter and timer through the OpenROAD flow
# ============================================================================
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DEFAULT_WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "seacross_logic"
VARIANT = "base"
CORES = 2
TIMED_CORNERS = ("slow", "fast")
POWER_CORNER = "typ"
SIZE_KEYS = ("core_area_um2", "cell_area_um2", "cells", "flops")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class BadReport(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BadReport(f"{path}: missing")
    return path.read_text()


def split_sections(text, source="report"):
    sections, title = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title in sections:
                raise BadReport(f"{source}: section '{title}' appears twice")
            sections[title] = []
        elif title is not None:
            sections[title].append(line)
        elif line.strip():
            raise BadReport(f"{source}: text ahead of the first section: {line!r}")
    return sections


def section(sections, title, source="report"):
    if title not in sections:
        raise BadReport(f"{source}: no section '{title}'")
    return sections[title]


def group_slacks(lines, source="report"):
    """Slack of each path group from report_checks -format slack_only."""
    rows = [line for line in lines if line.strip()]
    if len(rows) < 3 or rows[0].split() != ["Group", "Slack"] or set(rows[1].strip()) != {"-"}:
        raise BadReport(f"{source}: no slack table")
    slacks = {}
    for row in rows[2:]:
        match = re.fullmatch(rf"\s*(\S.*?)\s+({NUMBER})\s*", row)
        if not match:
            raise BadReport(f"{source}: unreadable slack row {row!r}")
        slacks[match.group(1)] = float(match.group(2))
    return slacks


def corner_slacks(text, check, corners=TIMED_CORNERS, source="report"):
    """Worst slack of a check (setup or hold) at each corner."""
    sections = split_sections(text, source)
    return {
        corner: min(group_slacks(section(sections, f"{check} {corner}", source),
                                 f"{source}, {check} {corner}").values())
        for corner in corners
    }


def total_power(text, corner=POWER_CORNER, source="report"):
    """Total power in watts from report_power."""
    lines = section(split_sections(text, source), f"power {corner}", source)
    headers = [line.split() for line in lines if line.startswith("Group")]
    if headers != [["Group", "Internal", "Switching", "Leakage", "Total"]]:
        raise BadReport(f"{source}: no power table at {corner}")
    totals = [line for line in lines if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise BadReport(f"{source}: {len(totals)} total rows at {corner}")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*",
                         totals[0])
    if not match:
        raise BadReport(f"{source}: unreadable total row {totals[0]!r}")
    return float(match.group(4))


def size_figures(text, source="report"):
    figures = {}
    for line in section(split_sections(text, source), "size", source):
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+)\s+({NUMBER})", line.strip())
        if not match or match.group(1) not in SIZE_KEYS or match.group(1) in figures:
            raise BadReport(f"{source}: unreadable size line {line!r}")
        figures[match.group(1)] = float(match.group(2))
    if missing := [key for key in SIZE_KEYS if key not in figures]:
        raise BadReport(f"{source}: no {', '.join(missing)}")
    for key in ("cells", "flops"):
        if not figures[key].is_integer():
            raise BadReport(f"{source}: {key} is not a count")
        figures[key] = int(figures[key])
    return figures


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
# A global set_timing_derate line covers every combination of the types,
# paths and edges that it does not name, and a later line overrides an
# earlier one. Lines with objects are per instance and leave the global
# figure alone. The cell_check type is not a delay derate.

DERATE_TYPES = {"-cell_delay": "cell", "-net_delay": "net", "-cell_check": "check"}
DERATE_PATHS = {"-clock": "clock", "-data": "data"}
DERATE_EDGES = {"-rise": "rise", "-fall": "fall"}


def derate_percent(sdc_text, source="sdc"):
    """Smallest early and late derate on cell and net delays, in percent."""
    factors = {}
    statements = sdc_text.replace("\\\n", " ").splitlines()
    found = False
    for statement in statements:
        if statement.split()[:1] != ["set_timing_derate"]:
            continue
        try:
            words = shlex.split(statement)
        except ValueError as error:
            raise BadReport(f"{source}: unreadable derate {statement!r} ({error})")
        sides, types, paths, edges, values, objects = [], [], [], [], [], []
        for word in words[1:]:
            if word in ("-early", "-late"):
                sides.append(word[1:])
            elif word in DERATE_TYPES:
                types.append(DERATE_TYPES[word])
            elif word in DERATE_PATHS:
                paths.append(DERATE_PATHS[word])
            elif word in DERATE_EDGES:
                edges.append(DERATE_EDGES[word])
            elif word.startswith("-"):
                raise BadReport(f"{source}: unknown option {word} in {statement!r}")
            elif not values and re.fullmatch(NUMBER, word):
                values.append(float(word))
            else:
                objects.append(word)
        if len(sides) != 1 or len(values) != 1:
            raise BadReport(f"{source}: unreadable derate {statement!r}")
        if objects:
            continue
        found = True
        for kind in types or ["cell", "net"]:
            for path in paths or ["clock", "data"]:
                for edge in edges or ["rise", "fall"]:
                    factors[(sides[0], kind, path, edge)] = values[0]
    if not found:
        raise BadReport(f"{source}: holds no global set_timing_derate")
    margins = []
    for kind in ("cell", "net"):
        for path in ("clock", "data"):
            for edge in ("rise", "fall"):
                margins.append(1.0 - factors.get(("early", kind, path, edge), 1.0))
                margins.append(factors.get(("late", kind, path, edge), 1.0) - 1.0)
    return round(100.0 * min(margins), 6)


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def route_violations(log_text, source="route log"):
    """Violations left by the last detailed-routing iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise BadReport(f"{source}: no violation count")
    return int(counts[-1])


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

def run_flow(work, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise BadReport("FLOW_HOME does not point at the OpenROAD flow")

    # A whole run every time, so that no step is taken from an earlier one
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    log.write("$ " + " ".join(command) + "\n")
    log.flush()
    result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BadReport(f"flow failed with exit code {result.returncode}, see {log.name}")


def measure(work):
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    report_path = reports / "6_seacross.rpt"
    report = read_text(report_path)
    source = str(report_path)

    setup = corner_slacks(report, "setup", source=source)
    hold = corner_slacks(report, "hold", source=source)
    figures = {
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
    }
    for corner in TIMED_CORNERS:
        figures[f"setup_slack_{corner}_ns"] = setup[corner]
        figures[f"hold_slack_{corner}_ns"] = hold[corner]

    constraint_path = reports / "6_seacross.sdc"
    figures["derate_pct"] = derate_percent(read_text(constraint_path), str(constraint_path))

    route_log = logs / "5_2_route.log"
    figures["route_violations"] = route_violations(read_text(route_log), str(route_log))

    size = size_figures(report, source)
    figures["cell_area_um2"] = size["cell_area_um2"]
    figures["core_area_um2"] = size["core_area_um2"]
    figures["power_uw"] = total_power(report, source=source) * 1e6
    figures["cells"] = size["cells"]
    figures["flops"] = size["flops"]
    return figures


def format_value(value):
    return str(value) if isinstance(value, int) else f"{value:.3f}"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_WORK).resolve()
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "flow.log", "w") as log:
        try:
            start = time.monotonic()
            run_flow(work, log)
            wall_time = time.monotonic() - start
            figures = measure(work)
        except BadReport as error:
            log.write(f"error: {error}\n")
            print(f"flow.py: {error}", file=sys.stderr)
            return 1
        lines = [f"{name} = {format_value(value)}" for name, value in figures.items()]
        log.write("\n".join(lines) + f"\nwall time {wall_time:.1f} s\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
