# =============================================================================
# crossings_table.py    crossings table from the make crossings logs
# =============================================================================
# Run from the project root after `make crossings`. Reads the values that
# each run left in build/crossings and prints an RST table of them. Every
# row of a bench's figures is listed at each crossing, and a row that the
# run did not give counts as missed.

import csv
import sys
import tomllib
from pathlib import Path

from results_table import limit_text

FOLDER = Path("build/crossings")
CONFIGS = (Path("signoff/drumcp.limits.toml"), Path("signoff/drumcp.toml"))
CROSSINGS = Path("crossings/drumcp.toml")


def rows_by_figure():
    rows = {}
    for path in CONFIGS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def main():
    benches = sys.argv[1:]
    corners = [corner["name"] for corner in tomllib.loads(CROSSINGS.read_text())["corner"]]
    rows = rows_by_figure()
    lines = []
    failures = 0
    for bench in benches:
        for corner in corners:
            path = FOLDER / f"{bench}.{corner}.csv"
            if not path.is_file():
                lines.append(f"| {bench} | {corner} | no value (no run) | | | |")
                failures += 1
                continue
            with path.open() as handle:
                values = list(csv.DictReader(handle))
            if not values:
                lines.append(f"| {bench} | {corner} | no value | | | |")
                failures += 1
                continue
            by_row = {name: [] for name, row in rows.items() if row["figure"].split(".")[0] == bench}
            for value in values:
                by_row.setdefault(value["row"], []).append(value)
            for name, entries in by_row.items():
                row = rows.get(name, {})
                if not entries:
                    lines.append(f"| {bench} | {corner} | {name} | no value | {limit_text(row)} {row.get('unit', '')} | "
                                 "MISSED |")
                    failures += 1
                    continue
                numbers = []
                for entry in entries:
                    try:
                        numbers.append(float(entry["value"]))
                    except ValueError:
                        pass
                if len(numbers) != len(entries):
                    text = "no value"
                    failures += 1
                elif min(numbers) == max(numbers):
                    text = f"{numbers[0]:.4g}"
                else:
                    text = f"{min(numbers):.4g} to {max(numbers):.4g}"
                met = bool(numbers) and len(numbers) == len(entries) and all(
                    row.get("min", -float("inf")) <= number <= row.get("max", float("inf")) for number in numbers)
                failures += not met
                unit = entries[0]["unit"]
                lines.append(f"| {bench} | {corner} | {name} | {text} | {limit_text(row)} {unit} | "
                             f"{'met' if met else 'MISSED'} |")
    print(".. csv-table::")
    print('   :header: "Bench", "Crossing", "Row", "Figure", "Limit", "Status"')
    print()
    for line in lines:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        print("   " + ", ".join(f'"{cell}"' for cell in cells))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
