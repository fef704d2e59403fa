"""Figure tables of bench runs."""
import argparse
import math
import pathlib
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*error\b.*", re.IGNORECASE)

# figures a search prints on its way, not results
STEPS = {"t_start", "t_done", "last", "supply", "half"}


def read_run(folder):
    """Return the figures of one run folder in the order printed, and its first error line."""
    figures = {}
    error = None
    # A deck writes run.log, a command bench command.log
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        logs[0] = folder / "command.log"
    if not logs[0].is_file():
        return figures, "no run.log or command.log"
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) not in STEPS:
                figures[match.group(1)] = float(match.group(2))
            elif error is None and ERROR.match(line):
                error = line.strip()
    if not figures and error is None:
        error = "no figures"
    return figures, error


def number(value):
    return f"{value:.4g}"


def crossing_table(spec, benches, corners, keep=None):
    # print one row for each bench and crossing
    failed = 0
    print("| Bench | Crossing | Figures |")
    print("|---|---|---|")
    for bench in benches:
        for corner in corners:
            figures, error = read_run(spec / bench / corner)
            if keep:
                figures = {name: value for name, value in figures.items() if name in keep}
            text = ", ".join(f"{name} {number(value)}" for name, value in figures.items())
            if error:
                failed += 1
                text = f"FAILED ({error}) {text}".strip()
            print(f"| {bench} | {corner} | {text} |", flush=True)
    return failed


def sample_folders(spec, bench, corner):
    # take every run folder of the bench at the corner that holds a sample
    # signoff names a sample's folder CORNER_sample_SEED
    base = spec / bench
    return sorted(p for p in base.glob(f"{corner}_sample_*") if p.is_dir())


def statistics_table(spec, benches, corners):
    # print mean, sigma, min and max of each figure over the samples
    failed = 0
    print("| Bench | Corner | Figure | Samples | Mean | Sigma | Min | Max |")
    print("|---|---|---|---|---|---|---|---|")
    for bench in benches:
        for corner in corners:
            folders = sample_folders(spec, bench, corner)
            if not folders:
                print(f"| {bench} | {corner} | FAILED (no sample runs) | 0 | | | | |", flush=True)
                failed += 1
                continue
            values = {}
            for folder in folders:
                figures, error = read_run(folder)
                if error:
                    print(f"| {bench} | {corner} | FAILED ({folder.name}: {error}) | | | | | |", flush=True)
                    failed += 1
                for name, value in figures.items():
                    values.setdefault(name, []).append(value)
            for name, series in values.items():
                count = len(series)
                mean = sum(series) / count
                sigma = math.sqrt(sum((v - mean) ** 2 for v in series) / (count - 1)) if count > 1 else 0.0
                print(f"| {bench} | {corner} | {name} | {count} | {number(mean)} | {number(sigma)} "
                      f"| {number(min(series))} | {number(max(series))} |", flush=True)
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["crossing", "statistics"])
    parser.add_argument("spec", type=pathlib.Path, help="spec folder of a signoff sim run")
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--keep", default="", help="print only these figures, with commas between them")
    args = parser.parse_args()
    benches = args.benches.split(",")
    corners = args.corners.split(",")
    if args.mode == "crossing":
        keep = set(args.keep.split(",")) if args.keep else None
        failed = crossing_table(args.spec, benches, corners, keep)
    else:
        failed = statistics_table(args.spec, benches, corners)
    if failed:
        print(f"{failed} runs failed", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
