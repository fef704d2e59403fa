"""ngspice table reader"""

import argparse
import math
import os
import sys


class TableError(ValueError):
    """A table that is missing, empty or garbled."""


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    if not lines:
        raise TableError(f"{path}: empty")

    # Match the header
    header = [name.lower() for name in lines[0]]
    wanted = [name.lower() for name in names]
    if header != wanted:
        raise TableError(f"{path}: header {lines[0]} is not {names}")

    # Parse every row
    columns = [[] for _ in names]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise TableError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise TableError(f"{path}: fewer than two rows")
    return columns


def run_table(path, default_name):
    """Return the table given, or the bench's own in SIGNOFF_DIR."""
    if path is not None:
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise TableError("no table given and SIGNOFF_DIR is not set")
    return os.path.join(folder, default_name)


def print_figures(result):
    """Print each figure as name = value, the form sign-off reads."""
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def table_main(argv, description, table_help, default_name, figures):
    """Read one table, print its figures, and return the exit status."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("table", nargs="?", help=table_help)
    arguments = parser.parse_args(argv)

    # Print the figures
    try:
        result = figures(run_table(arguments.table, default_name))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0
