"""Tuned bench figures"""

import argparse
import os
import sys

from measure import im3, loop_gain, response
from measure.table import TableError, print_figures

READINGS = ("response", "loops", "tones")


def figures(folder, readings):
    """Return the figures of every reading of one run folder, and the loop lines."""
    result = {}
    lines = []
    for reading in readings:
        if reading == "response":
            result.update(response.figures(os.path.join(folder, "response.txt")))
        elif reading == "loops":
            loops, lines = loop_gain.worst_figures(folder)
            result.update(loops)
        elif reading == "tones":
            result.update(im3.figures(os.path.join(folder, "im3.txt")))
        else:
            raise TableError(f"unknown reading {reading}, expected one of {READINGS}")
    return result, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a run that made several analyses after one search")
    parser.add_argument("readings", nargs="+", choices=READINGS, help="tables to read, each of which must be there")
    parser.add_argument("--folder", help="run folder (default SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")

    # Read each table of the run
    try:
        if not folder:
            raise TableError("no folder given and SIGNOFF_DIR is not set")
        result, lines = figures(folder, arguments.readings)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
