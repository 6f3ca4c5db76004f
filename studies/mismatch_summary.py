import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")


class SummaryError(Exception):
    pass


def read_sample(folder):
    figures = {}
    logs = [folder / "run.log"] + ([folder / "post.log"] if (folder / "post.log").is_file() else [])
    if not logs[0].is_file():
        raise SummaryError(f"no run.log in {folder}")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise SummaryError(f"{log}: unreadable figure line: {line.strip()}") from None
            if not math.isfinite(value):
                raise SummaryError(f"{log}: {match.group(1)} is {match.group(2)}")
            figures[match.group(1)] = value
    return figures


def read_samples(bench_folder, corner="tt"):
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    samples = {}
    for folder in sorted(Path(bench_folder).glob(f"{corner}_sample_*")):
        match = pattern.match(folder.name)
        if match:
            samples[int(match.group(1))] = read_sample(folder)
    if not samples:
        raise SummaryError(f"no {corner}_sample_N folders in {bench_folder}")
    names = set().union(*samples.values())
    for number, figures in samples.items():
        missing = sorted(names - set(figures))
        if missing:
            raise SummaryError(f"sample {number} printed no {', '.join(missing)}")
    return samples


def summary(samples, name):
    values = [(figures[name], number) for number, figures in samples.items()]
    least, greatest = min(values), max(values)
    spread = statistics.stdev(value for value, _ in values) if len(values) > 1 else 0.0
    return {"count": len(values), "mean": statistics.fmean(value for value, _ in values), "sigma": spread,
            "least": least[0], "least_sample": least[1], "greatest": greatest[0], "greatest_sample": greatest[1]}


def largest_change(samples, other, name):
    if set(samples) != set(other):
        raise SummaryError("the two runs hold different samples")
    changes = [(abs(samples[number][name] - other[number][name]), number) for number in samples]
    return max(changes)


def main():
    parser = argparse.ArgumentParser(description="mean, spread and extremes of a bench's figures over its "
                                                 "mismatch samples, from a signoff run folder")
    parser.add_argument("bench_folder", help="for example build/signoff/preamp/spec/offset")
    parser.add_argument("--against", help="a second run of the same samples; prints each figure's largest change")
    parser.add_argument("--corner", default="tt", help="the corner whose samples are read")
    arguments = parser.parse_args()
    try:
        samples = read_samples(arguments.bench_folder, arguments.corner)
        other = read_samples(arguments.against, arguments.corner) if arguments.against else None
        for name in sorted(set().union(*samples.values())):
            row = summary(samples, name)
            line = (f"{name}: {row['count']} samples, mean {row['mean']:.5g}, sigma {row['sigma']:.4g}, "
                    f"least {row['least']:.5g} (sample {row['least_sample']}), "
                    f"greatest {row['greatest']:.5g} (sample {row['greatest_sample']})")
            if other is not None and all(name in figures for figures in other.values()):
                change, number = largest_change(samples, other, name)
                line += f", largest change {change:.4g} (sample {number})"
            print(line)
    except SummaryError as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
