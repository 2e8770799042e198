# =============================================================================
# cpu_table.py    analysis time of every bench of a sign-off run
# =============================================================================
# Run from the project root after `signoff run`. Sums ngspice's own "Total
# analysis time" (CPU seconds of the analyses) over each bench's run logs,
# and over the logs of a command bench's decks, one folder below its run.

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path("build/signoff")
TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def main():
    configs = sys.argv[1:] or ["drumcp", "core"]
    totals = defaultdict(float)
    runs = defaultdict(int)
    missing = []
    for config in configs:
        logs = sorted((ROOT / config).glob("**/run.log"))
        logs += sorted(log for log in (ROOT / config).glob("**/spec/*/*/*/*.log")
                       if (log.parent.parent / "command.log").is_file())
        if not logs:
            missing.append(f"{config}: no run logs")
        for log in logs:
            parts = log.relative_to(ROOT / config).parts
            bench = f"{config}/{parts[1] if parts[0] == 'spec' and len(parts) > 2 else parts[0]}"
            text = log.read_text(errors="replace")
            if text.startswith("signoff "):
                continue  # a planted fault's own sign-off log, whose runs lie below it
            seconds = [float(value) for value in TIME.findall(text)]
            if not seconds:
                missing.append(f"{log}: no analysis time")
                continue
            totals[bench] += seconds[-1]
            runs[bench] += 1
    print(f"{'bench':24s} {'runs':>5s} {'cpu_min':>8s}")
    for bench in sorted(totals, key=totals.get, reverse=True):
        print(f"{bench:24s} {runs[bench]:5d} {totals[bench] / 60:8.1f}")
    print(f"{'total':24s} {sum(runs.values()):5d} {sum(totals.values()) / 60:8.1f}")
    for line in missing:
        print(f"missing: {line}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
