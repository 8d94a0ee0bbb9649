#!/usr/bin/env python3
"""Results table of the locked rows, from the run folders of `make corners` or of a `signoff run`."""
import argparse
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ["tt_1v20_27c", "ss_1v08_85c", "ss_1v08_m40c", "ff_1v32_m40c"]
FIGURE = re.compile(r"^([A-Za-z0-9_]+) = (\S+)$")


def figures(folder):
    # the deck's and the post's "name = number" lines
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    try:
                        found[match[1]] = float(match[2])
                    except ValueError:
                        pass
    return found


def run_folders(arguments, bench, corner, samples):
    if arguments.signoff:
        base = ROOT / arguments.signoff / "spec" / bench
        if samples:
            return sorted(base.glob(f"{corner}_sample_*"))
        return [base / corner]
    if samples:
        return sorted((ROOT / arguments.mismatch / "spec" / bench).glob(f"{corner}_sample_*"))
    return [ROOT / arguments.corners / f"{bench}-{corner}" / "spec" / bench / corner]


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="build/corners", help="folder of the make corners runs")
    parser.add_argument("--mismatch", default="build/mismatch", help="folder of the mismatch run of tuning")
    parser.add_argument("--signoff", help="output folder of a signoff run (for example build/signoff/dco), "
                        "in place of --corners and --mismatch")
    arguments = parser.parse_args()

    limits = tomllib.loads((ROOT / "signoff" / "dco.limits.toml").read_text())
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in limits["spec"]:
        bench, name = row["figure"].split(".")
        corners = row.get("corners", CORNERS[:1] if "samples" in row else CORNERS)
        cells, verdicts = [], []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            folders = [folder for folder in run_folders(arguments, bench, corner, "samples" in row) if folder.exists()]
            if not folders:
                cells.append("not run")
                verdicts.append(False)
                continue
            values = [figures(folder).get(name) for folder in folders]
            if None in values:
                cells.append("no value" if len(values) == 1 else f"no value in {values.count(None)} of {len(values)} runs")
                verdicts.append(False)
                continue
            value = min(values) if "min" in row else max(values)
            text = f"{value:.4g}"
            if "samples" in row:
                text += f" (worst of {len(values)})"
            cells.append(text)
            verdicts.append(meets(row, value))
        status = "met" if verdicts and all(verdicts) else "missed"
        if all(cell in ("", "not run") for cell in cells):
            status = "not built"
        if row.get("stretch"):
            status += " (stretch)"
        print(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
