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


def run_folders(source, bench, corner, samples):
    # source: ("signoff", folder) or ("corners", corners folder, mismatch folder)
    if source[0] == "signoff":
        base = ROOT / source[1] / "spec" / bench
        if samples:
            return sorted(base.glob(f"{corner}_sample_*"))
        return [base / corner]
    if samples:
        return sorted((ROOT / source[2] / "spec" / bench).glob(f"{corner}_sample_*"))
    return [ROOT / source[1] / f"{bench}-{corner}" / "spec" / bench / corner]


def cell(row, source, bench, name, corner):
    # the cell's text and verdict, None when the row was not run there
    folders = [folder for folder in run_folders(source, bench, corner, "samples" in row) if folder.exists()]
    if not folders:
        return "not run", None
    values = [figures(folder).get(name) for folder in folders]
    if None in values:
        return ("no value" if len(values) == 1 else f"no value in {values.count(None)} of {len(values)} runs"), False
    value = min(values) if "min" in row else max(values)
    text = f"{value:.4g}"
    if "samples" in row:
        text += f" (worst of {len(values)})"
    return text, meets(row, value)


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
    parser.add_argument("--beside", help="a second signoff run folder, or corners folder and mismatch folder "
                        "joined by a comma, whose figures stand in parentheses beside the first")
    arguments = parser.parse_args()

    source = ("signoff", arguments.signoff) if arguments.signoff else ("corners", arguments.corners, arguments.mismatch)
    beside = None
    if arguments.beside:
        parts = arguments.beside.split(",")
        beside = ("signoff", parts[0]) if len(parts) == 1 else ("corners", parts[0], parts[1])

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
            text, verdict = cell(row, source, bench, name, corner)
            verdicts.append(bool(verdict))
            if beside is not None:
                text += f" ({cell(row, beside, bench, name, corner)[0]})"
            cells.append(text)
        status = "met" if verdicts and all(verdicts) else "missed"
        if all(text in ("", "not run") or text.startswith("not run") for text in cells):
            status = "not built"
        if row.get("stretch"):
            status += " (stretch)"
        print(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
