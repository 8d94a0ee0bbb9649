#!/usr/bin/env python3
"""Each block's shortest bench at the corner crossings that the locked corners leave out."""
import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

from project_config import ROOT, bench, configuration, project_settings, toml_table

OUT = pathlib.Path("build/crossings")
BENCHES = ["digitizer", "varactor", "cml", "ctrl", "startup", "amplitude_loop"]
# ss at -40 C and 1.32 V has no row in any configuration; the other three are corners of
# signoff/dco_crossings.toml, taken from there so that both use one definition
SHARED = ["ff_1v08_85c", "ss_1v08_85c_bcs", "ff_1v32_m40c_wcs"]


def shared_corners():
    path = ROOT / "signoff" / "dco_crossings.toml"
    corners = {corner["name"]: corner for corner in tomllib.loads(path.read_text()).get("corner", [])}
    missing = [name for name in SHARED if name not in corners]
    if missing:
        raise SystemExit(f"{path}: no corner {', '.join(missing)}")
    return [corners[name] for name in SHARED]


CORNERS = [
    {"name": "ss_1v32_m40c", "process": "ss", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    *shared_corners(),
]
# ngspice's meas adds "at=" or "from= to=" after the value
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s+\w+=.*)?\s*$")
SUMMARY = re.compile(rf"^[A-Za-z_][\w.]*=[^,]*(?:, [A-Za-z_][\w.]*=[^,]*)*(?: and \d+ more)?$")


def write(folder, benches):
    settings = configuration()
    lines = project_settings(settings)
    for corner in CORNERS:
        lines += toml_table("[[corner]]", corner)
    for name in benches:
        lines += toml_table("[[bench]]", bench(settings, name))
    path = ROOT / folder / "crossings.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return folder / "crossings.toml"


def figures(folder):
    found = []
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found.append((match.group(1), match.group(2)))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, comma separated")
    parser.add_argument("--corners", default=",".join(corner["name"] for corner in CORNERS),
                        help="corners, comma separated")
    parser.add_argument("--jobs", type=int, default=1, help="simulations side by side")
    parser.add_argument("--out", type=pathlib.Path, default=OUT, help="folder for the configuration and runs")
    parser.add_argument("--table-only", action="store_true", help="tabulate the runs already in OUT/run")
    arguments = parser.parse_args()
    out = arguments.out

    benches = arguments.benches.split(",")
    corners = arguments.corners.split(",")
    known = [corner["name"] for corner in CORNERS]
    unknown = [name for name in corners if name not in known]
    if unknown:
        raise SystemExit(f"unknown corners {', '.join(unknown)} (known: {', '.join(known)})")
    config = write(out, benches)
    runs = out / "run"
    log = ROOT / out / "signoff.log"

    if not arguments.table_only:
        command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners), "--samples", "0",
                   "-j", str(arguments.jobs), "--out", str(runs)]
        print(" ".join(command), flush=True)
        with open(log, "w") as handle:
            subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)

    # failures that signoff reports, one line a run
    failures = {}
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            for name in benches:
                for corner in corners:
                    prefix = f"{name} {corner}: "
                    # a run that worked is summed up as its figures
                    if line.startswith(prefix) and not SUMMARY.match(line[len(prefix):]):
                        failures.setdefault((name, corner), line[len(prefix):].split("; see ")[0])

    print()
    print("| Bench | Corner | Figure | Value |")
    print("|---|---|---|---|")
    for name in benches:
        for corner in corners:
            folder = ROOT / runs / "spec" / name / corner
            if (name, corner) in failures:
                print(f"| {name} | {corner} | failed | {failures[name, corner]} |")
            elif not folder.exists():
                print(f"| {name} | {corner} | not run | |")
            found = figures(folder) if folder.exists() else []
            if folder.exists() and not found and (name, corner) not in failures:
                print(f"| {name} | {corner} | no figure | |")
            for figure, value in found:
                print(f"| {name} | {corner} | {figure} | {value} |")

    # signoff's verdict on each locked row that these benches hold
    if log.exists():
        rows = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("row ")]
        if rows:
            print()
            print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
