# =============================================================================
# results_table.py    README results table from a sign-off run
# =============================================================================
# Run from the project root after `signoff run signoff/NAME.toml`, with NAME
# drumcp (the default) or core. Prints a Markdown table of every row's figure
# at each corner.

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.datasheet import limit_text, read_values  # noqa: E402

CONFIGS = {
    "drumcp": (Path("signoff/drumcp.limits.toml"), Path("signoff/drumcp.toml")),
    "core":   (Path("signoff/core.toml"),),
}
CORNERS = ("tt", "slow", "fast")


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "drumcp"
    if name not in CONFIGS:
        print(f"unknown configuration {name}", file=sys.stderr)
        return 1
    VALUES = Path(f"build/signoff/{name}/spec/values.csv")
    if not VALUES.is_file():
        print(f"{VALUES}: no such file", file=sys.stderr)
        return 1
    rows = []
    core_benches = set()
    model_benches = set()
    for config in CONFIGS[name]:
        text = tomllib.loads(config.read_text())
        rows += text.get("spec", [])
        # a deck of the whole circuit holds the drawn core, which the models
        # configuration simulates extracted while the other blocks stay schematic
        core_benches |= {bench["name"] for bench in text.get("bench", [])
                         if "deck" in bench and "cells/drumcp.spice" in Path(bench["deck"]).read_text()}
        model_benches |= {bench["name"] for bench in text.get("bench", [])
                          if "command" in bench and "core" in bench.get("cell", [])}
    values, netlist = read_values(Path(f"build/signoff/{name}"))

    print("| Row | Figure | Limit | Unit | tt | slow | fast | From |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        cells = []
        for corner in CORNERS:
            found = values[name].get(corner)
            if "samples" in row and corner != "tt":
                cells.append("")
            elif not found:
                cells.append("no value" if corner in row.get("corners", CORNERS) else "")
            elif "samples" in row:
                cells.append(f"{min(found):.4g} to {max(found):.4g} (mean +- 3 sigma, "
                             f"{row['samples']} samples)")
            elif len(found) == 1:
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{min(found):.4g} to {max(found):.4g}")
        source = netlist.get(name, "no value")
        if source == "layout":
            source = "extracted"
        elif source == "schematic" and row["figure"].split(".")[0] in core_benches:
            source = "extracted core, schematic rest"
        elif source == "schematic" and row["figure"].split(".")[0] in model_benches:
            source = "model against extracted core"
        note = " (stretch)" if row.get("stretch") else ""
        print(f"| {name}{note} | {row['figure']} | {limit_text(row)} | {row.get('unit', '')} | "
              + " | ".join(cells) + f" | {source} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
