#!/usr/bin/env python3
# ============================================================================
# samples.py -- per-sample table of a mismatch triangle run
# ============================================================================
"""Reads the post.log of every mismatch sample under a triangle bench's run
folder (tt_sample_N/post.log, written by events.py sweep) and prints one row
a sample, then the untrimmed yield: the samples with 24 INC and 24 DEC
events, a code return of 0 and a window of 1 to 2 steps.

A missing sample folder, a missing figure or a line that does not read as
"name = value" fails the run.
"""

import re
import sys
from pathlib import Path

FIGURES = ["inc_events", "dec_events", "code_return", "window_steps", "mean_up_step_mv", "mean_down_step_mv"]


class BadRecord(Exception):
    pass


def read_figures(path):
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BadRecord(f"{path}:{number}: expected 'name = value': {line.strip()}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise BadRecord(f"{path}:{number}: not a number: {match[2]}") from None
    if missing := [name for name in FIGURES if name not in figures]:
        raise BadRecord(f"{path}: missing {', '.join(missing)}")
    return figures


def sample_folders(folder, count):
    folders = [Path(folder) / f"tt_sample_{index}" for index in range(1, count + 1)]
    if missing := [str(path) for path in folders if not (path / "post.log").is_file()]:
        raise BadRecord(f"no post.log in {', '.join(missing)}")
    return folders


def passes(figures):
    return (figures["inc_events"] == 24 and figures["dec_events"] == 24
            and figures["code_return"] == 0 and 1.0 <= figures["window_steps"] <= 2.0)


def main(argv):
    if len(argv) != 3:
        print("usage: samples.py RUN_FOLDER SAMPLES", file=sys.stderr)
        return 2
    try:
        rows = [(path.name, read_figures(path / "post.log")) for path in sample_folders(argv[1], int(argv[2]))]
    except (BadRecord, OSError, ValueError) as error:
        print(f"samples: error: {error}", file=sys.stderr)
        return 1

    print("sample        INC  DEC  return  window  up step  down step  down/up - 1")
    for name, figures in rows:
        split = figures["mean_down_step_mv"] / figures["mean_up_step_mv"] - 1
        print(f"{name:<12} {figures['inc_events']:4.0f} {figures['dec_events']:4.0f} {figures['code_return']:7.0f}"
              f" {figures['window_steps']:7.3f} {figures['mean_up_step_mv']:8.3f} {figures['mean_down_step_mv']:10.3f}"
              f" {100 * split:+11.2f} %")
    good = sum(passes(figures) for _, figures in rows)
    print(f"untrimmed yield = {good} of {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
