# ----------------------------------------------------------------------------
# results.py
# Results table from the typical-corner bench runs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

BUILD = Path("build/signoff")


def main(benches):
    rows, missing = [], []
    for bench in benches:
        table = BUILD / f"gibres.sim.{bench}" / "spec" / "table.md"
        if not table.is_file():
            missing.append(bench)
            continue
        lines = table.read_text().splitlines()
        if not rows:
            rows.extend(lines[:2])
        rows.extend(line for line in lines[2:] if line.startswith("|"))
    print("\n".join(rows))
    silent = [row.split("|")[1].strip() for row in rows[2:] if "not measured" in row]
    if silent:
        print(f"no figure for: {', '.join(silent)}", file=sys.stderr)
        return 1
    if missing:
        print(f"no results from: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
