#!/usr/bin/env python3
"""Results table of the locked rows from the runs of `make corners` and the mismatch run of tuning."""
import argparse
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ["tt_1v20_27c", "ss_1v08_85c", "ss_1v08_m40c", "ff_1v32_m40c"]


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.exists():
        return None
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = row.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(row, values):
    # the sample furthest on the wrong side of the limit
    if "min" in row:
        return min(values)
    return max(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="build/corners", help="folder of the make corners runs")
    parser.add_argument("--mismatch", default="build/mismatch", help="folder of the mismatch run")
    arguments = parser.parse_args()

    limits = tomllib.loads((ROOT / "signoff" / "dco.limits.toml").read_text())
    corners_folder = ROOT / arguments.corners
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    missing = False
    for row in limits["spec"]:
        bench = row["figure"].split(".")[0]
        corners = row.get("corners", CORNERS)
        cells, verdicts = [], []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            if "samples" in row:
                folder = ROOT / arguments.mismatch if corner == CORNERS[0] else None
            else:
                folder = corners_folder / f"{bench}-{corner}"
            if folder is None:
                cells.append("")
                continue
            values = read_values(folder)
            if values is None:
                cells.append("not run")
                verdicts.append(False)
                missing = True
                continue
            found = [float(entry["value"]) for entry in values if entry["row"] == row["name"]]
            if not found:
                cells.append("no value")
                verdicts.append(False)
                continue
            value = worst(row, found)
            text = f"{value:.4g}"
            if "samples" in row:
                text += f" (worst of {len(found)})"
            cells.append(text)
            verdicts.append(meets(row, value))
        status = "met" if verdicts and all(verdicts) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        print(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
