# =============================================================================
# samples.py    mean and sigma of a figure over mismatch samples
# =============================================================================
# Run from the project root: python3 -m measure.samples FOLDER CORNER COUNT
# FIGURE..., with FOLDER the bench's folder of a `signoff sim --samples` run.

import re
import sys
from pathlib import Path

import numpy as np

from measure.record import RecordError


def printed(path):
    """Figures of one post.log as a dictionary."""
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {match.group(1)} is {match.group(2)}") from None
    return figures


def collect(folder, corner, count, names):
    """Each figure of every sample, in the order of the samples' seeds."""
    found = sorted(Path(folder).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    numbers = [int(path.name.split("_")[-1]) for path in found]
    if numbers != list(range(1, count + 1)):
        raise RecordError(f"{folder}: samples {numbers[:3]}... ({len(numbers)}), expected 1 to {count}")
    values = {name: [] for name in names}
    for path in found:
        figures = printed(path / "post.log")
        for name in names:
            if name not in figures:
                raise RecordError(f"{path}: no {name}")
            values[name].append(figures[name])
    return numbers, {name: np.array(column) for name, column in values.items()}


def report(numbers, values):
    names = list(values)
    lines = ["sample  " + "  ".join(f"{name:>16}" for name in names)]
    for index, number in enumerate(numbers):
        lines.append(f"{number:>6}  " + "  ".join(f"{values[name][index]:>16.5g}" for name in names))
    lines.append("")
    for name, column in values.items():
        lines += [f"{name}.mean = {np.mean(column):.5g}",
                  f"{name}.sigma = {np.std(column, ddof=1):.5g}",
                  f"{name}.min = {np.min(column):.5g}",
                  f"{name}.max = {np.max(column):.5g}"]
    return "\n".join(lines)


def main():
    if len(sys.argv) < 5:
        print("usage: python3 -m measure.samples FOLDER CORNER COUNT FIGURE...", file=sys.stderr)
        return 2
    folder, corner, count, names = sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4:]
    try:
        numbers, values = collect(folder, corner, count, names)
    except RecordError as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1
    print(report(numbers, values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
