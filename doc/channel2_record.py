#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel2_record.py  channel 2 record from make channel2-record
# ------------------------------------------------------------------------------
"""Writes doc/channel2_record.rst from the run folders of make channel2-record.

Usage: python3 doc/channel2_record.py build/channel2-record doc/channel2_record.rst
Every figure below must be found, or the script fails and writes nothing.
"""

import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
COMMAND = "make channel2-record"


class RecordError(RuntimeError):
    """A run folder or a figure is missing, or a value is not a number."""


def figures(folder):
    """Figures printed in one run folder's logs: {name: value}."""
    logs = [path for name in ("command.log", "run.log") for path in Path(folder).glob(name)]
    if not logs:
        raise RecordError(f"no log in {folder}")
    found = {}
    for log in logs:
        for name, value in FIGURE.findall(log.read_text(errors="replace")):
            try:
                found[name] = float(value)
            except ValueError:
                raise RecordError(f"{log}: {name} = {value} is not a number") from None
    return found


def runs(top, bench, pattern):
    """{where: figures} for each run folder of bench whose name matches pattern."""
    folders = sorted(path for path in Path(top).glob(f"*/spec/{bench}/*") if re.fullmatch(pattern, path.name))
    if not folders:
        raise RecordError(f"no {bench} run matching {pattern} under {top}")
    return {path.name: figures(path) for path in folders}


def need(values, name, where):
    if name not in values:
        raise RecordError(f"{where}: no figure {name}")
    return values[name]


def table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def spread(values):
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def samples_section(top):
    found = runs(top, "trip2", r"fast_sample_\d+")
    if len(found) != 20:
        raise RecordError(f"{len(found)} trip2 samples at fast, not 20")
    rows = []
    for name in ("uv2_error_pct", "ov2_error_pct", "uv_error_pct", "ov_error_pct"):
        values = [need(values, name, where) for where, values in found.items()]
        mean, sigma, low, high = spread(values)
        rows.append((name, f"{mean:+.3f}", f"{sigma:.3f}", f"{low:+.3f}", f"{high:+.3f}"))
    for name in ("uv2_supply_shift_mv", "ov2_supply_shift_mv", "channel2_effect_mv"):
        values = [need(values, name, where) for where, values in found.items()]
        worst = max(values, key=abs)
        rows.append((name, "", "", "", f"worst {worst:+.3f}"))
    return table("Channel 2 trip on 20 mismatch samples at fast (joint search, trip2).",
                 ("Figure", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma"), rows)


def corner_section(top, bench, names, title):
    found = runs(top, bench, r"(slow|fast)")
    if set(found) != {"slow", "fast"}:
        raise RecordError(f"{bench}: runs at {sorted(found)}, not slow and fast")
    rows = [(name, *(f"{need(found[where], name, where):+.4f}" for where in ("slow", "fast"))) for name in names]
    return table(title, ("Figure", "slow", "fast"), rows)


def latency_section(top):
    found = runs(top, "step2", r"slow")
    names = ("uv2_deassert_cycles", "uv2_reassert_cycles", "ov2_deassert_cycles", "ov2_reassert_cycles")
    limits = (6, 12, 6, 12)
    rows = [(name, f"{need(found['slow'], name, 'slow'):.3f}", limit) for name, limit in zip(names, limits)]
    return table("Channel 2 latencies at slow, worst of four clock phases (step2).",
                 ("Figure", "Cycles", "Limit"), rows)


def record(top):
    lines = ["Channel 2 record", "================", "",
             f"Written by doc/channel2_record.py from the runs of ``{COMMAND}``, with the",
             "comparator extracted and the other blocks schematic. Shifts are in mV at rail2,",
             "errors in percent of the nominal threshold, and each table is read from the run",
             "logs of its bench.", ""]
    lines += samples_section(top)
    lines += corner_section(top, "trip2", ("uv2_error_pct", "ov2_error_pct", "uv2_supply_shift_mv",
                                           "ov2_supply_shift_mv", "channel2_effect_mv"),
                            "Joint search on the nominal sample at slow and fast (trip2).")
    lines += corner_section(top, "returns2", ("uv2_return_error_pct", "ov2_return_error_pct",
                                              "uv2_width_error_pct", "ov2_width_error_pct"),
                            "Channel 2 return thresholds and widths on the nominal sample, hyst = 1 (returns2).")
    lines += latency_section(top)
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text = record(argv[1])
    except RecordError as failure:
        print(f"channel2_record: {failure}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
