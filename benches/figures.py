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


def run_seconds(folder):
    # take a run's wall time from its deck to its log, or from a command bench's command file
    for start, log in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        start, log = folder / start, folder / log
        if start.is_file() and log.is_file():
            return log.stat().st_mtime - start.stat().st_mtime
    return None


def cost_table(spec, benches):
    # print the runs and core-seconds of each bench, and their sum
    failed = 0
    total_runs, total_seconds = 0, 0.0
    print("| Bench | Runs | Core-seconds | Mean of a run |")
    print("|---|---|---|---|")
    for bench in benches:
        folders = sorted(p for p in (spec / bench).glob("*") if p.is_dir())
        seconds = [run_seconds(folder) for folder in folders]
        if not folders or None in seconds:
            print(f"| {bench} | FAILED (a run folder without its log) | | |", flush=True)
            failed += 1
            continue
        total_runs += len(seconds)
        total_seconds += sum(seconds)
        print(f"| {bench} | {len(seconds)} | {sum(seconds):.0f} | {sum(seconds) / len(seconds):.0f} s |", flush=True)
    print(f"| all | {total_runs} | {total_seconds:.0f} | |")
    return failed


def compare_table(first, second, benches, corners, keep, labels=("first", "second")):
    # print each run's figures from two spec folders side by side, and count the runs that differ
    failed = differing = 0
    print("| Bench | Run | " + " | ".join(f"{name}, {labels[0]} | {name}, {labels[1]}" for name in keep) + " |")
    print("|---|---|" + "---|---|" * len(keep))
    for bench in benches:
        runs = sorted({p.name for p in (first / bench).glob("*") if p.is_dir() and p.name.split("_sample_")[0] in corners},
                      key=lambda name: (corners.index(name.split("_sample_")[0]), int(name.partition("_sample_")[2] or 0)))
        if not runs:
            print(f"| {bench} | FAILED (no run in the first folder) |", flush=True)
            failed += 1
        for run in runs:
            one, error_one = read_run(first / bench / run)
            two, error_two = read_run(second / bench / run)
            if error_one or error_two or any(name not in one or name not in two for name in keep):
                print(f"| {bench} | {run} | FAILED ({error_one or error_two or 'a figure is missing'}) |", flush=True)
                failed += 1
                continue
            cells = " | ".join(f"{number(one[name])} | {number(two[name])}" for name in keep)
            if any(number(one[name]) != number(two[name]) for name in keep):
                differing += 1
            print(f"| {bench} | {run} | {cells} |", flush=True)
    print(f"{differing} runs differ in a figure at four digits")
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["crossing", "statistics", "cost", "compare"])
    parser.add_argument("spec", type=pathlib.Path, help="spec folder of a signoff sim run")
    parser.add_argument("--benches", required=True)
    parser.add_argument("--corners", default="", help="corners of the crossing and statistics tables")
    parser.add_argument("--keep", default="", help="print only these figures, with commas between them")
    parser.add_argument("--against", type=pathlib.Path, help="second spec folder of the compare table")
    parser.add_argument("--labels", default="first,second", help="names of the two folders in the compare table")
    args = parser.parse_args()
    benches = args.benches.split(",")
    corners = args.corners.split(",")
    if args.mode != "cost" and not args.corners:
        parser.error(f"{args.mode} needs --corners")
    if args.mode == "cost":
        failed = cost_table(args.spec, benches)
    elif args.mode == "compare":
        if not args.against or not args.keep:
            parser.error("compare needs --against and --keep")
        labels = args.labels.split(",")
        if len(labels) != 2:
            parser.error("--labels needs two names")
        failed = compare_table(args.spec, args.against, benches, corners, args.keep.split(","), labels)
    elif args.mode == "crossing":
        keep = set(args.keep.split(",")) if args.keep else None
        failed = crossing_table(args.spec, benches, corners, keep)
    else:
        failed = statistics_table(args.spec, benches, corners)
    if failed:
        print(f"{failed} runs failed", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
