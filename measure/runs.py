"""Run folder figures"""

import os
import re

from measure.table import TableError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


def read_figures(folder):
    """Return every name = number line of a run's run.log and post.log, the last value of each."""
    run_log = os.path.join(folder, "run.log")
    if not os.path.isfile(run_log):
        raise TableError(f"{folder}: no run.log")
    figures = {}
    for log in (run_log, os.path.join(folder, "post.log")):
        if not os.path.isfile(log):
            continue
        with open(log, encoding="utf-8", errors="replace") as handle:
            for number, line in enumerate(handle, start=1):
                if ERROR.match(line):
                    raise TableError(f"{log}:{number}: {line.strip()}")
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise TableError(f"{folder}: no figures")
    return figures


def figure(folder, name):
    """Return one figure of a run, and fail when the run did not print it."""
    figures = read_figures(folder)
    if name not in figures:
        raise TableError(f"{folder}: no figure {name}")
    return figures[name]


def labelled(items):
    """Split LABEL=PATH arguments, and fail on one without a label."""
    pairs = []
    for item in items:
        label, separator, path = item.partition("=")
        if not separator or not label or not path:
            raise TableError(f"{item}: not LABEL=PATH")
        pairs.append((label, path))
    return pairs
