#!/usr/bin/env python3
"""Pushing of each supply group: the pushing bench with one group's supply stepped and the others at 1.20 V."""
import argparse
import pathlib
import subprocess
import sys

from project_config import ROOT, bench, configuration, project_settings, toml_table
from supply_groups import GroupError, node, split_schematic

OUT = pathlib.Path("build/split")

GROUPS = {
    "pair": ["dco_pair", "dco_startup"],
    "banks": ["dco_fine_bank", "dco_range_bank"],
    "digitizers": ["dco_digitizer"],
    "loop": ["dco_amplitude_loop"],
    "output": ["dco_buffer", "dco_div2", "dco_bias"],
}
TITLES = {
    "pair": "pair, tops, bridges and start-up",
    "banks": "fine and range banks",
    "digitizers": "digitizers",
    "loop": "amplitude loop and set point",
    "output": "buffer, divider and bias",
}
CORNERS = ["tt_1v20_27c", "ff_1v32_m40c"]
HELD = 1.2


def write(out):
    folder = ROOT / out
    folder.mkdir(parents=True, exist_ok=True)
    renames = {"dco_core": "dco_core_split", "dco_top": "dco_top_split"}
    group_of_cell = {cell: group for group, cells in GROUPS.items() for cell in cells}

    def group_of(name, cell):
        return group_of_cell.get(cell)

    core, used_core = split_schematic((ROOT / "cells/dco_core.spice").read_text(), "cells/dco_core.spice", group_of,
                                      renames)
    top, used_top = split_schematic((ROOT / "cells/dco_top.spice").read_text(), "cells/dco_top.spice", group_of,
                                    renames)
    top = ".global " + " ".join(node(group) for group in GROUPS) + "\n" + top
    (folder / "dco_core_split.spice").write_text(core)
    (folder / "dco_top_split.spice").write_text(top)
    used = used_core | used_top

    # one deck a group, made from the pushing bench
    settings = configuration()
    pushing = bench(settings, "pushing")
    deck = (ROOT / pushing["deck"]).read_text()
    lines = project_settings(settings)
    for group in GROUPS:
        if group not in used:
            continue
        supplies = [f"* group supplies, {TITLES[group]} stepped and the others held at {HELD:.2f} V",
                    f".param stepped={HELD}"]
        for other in GROUPS:
            value = "{stepped}" if other == group else f"{HELD}"
            supplies += [f"vsup_{other} {node(other)}_src 0 {value}",
                         f"rsup_{other} {node(other)}_src {node(other)} 0.05"]
        text = deck
        # dco_core is a listed cell, so the deck includes the copy of the core beside that of the top
        edits = ((".include cells/dco_top.spice\n",
                  f".include {out / 'dco_top_split.spice'}\n.include {out / 'dco_core_split.spice'}\n"),
                 (" dco_top\n", " dco_top_split\n"),
                 (".include benches/ip_load.inc\n", ".include benches/ip_load.inc\n\n" + "\n".join(supplies) + "\n"),
                 ("alterparam vdd = $supply\n", f"alterparam vdd = {HELD}\n  alterparam stepped = $supply\n"))
        for old, new in edits:
            if text.count(old) != 1:
                raise SystemExit(f"{pushing['deck']}: expected one {old.strip()!r}")
            text = text.replace(old, new)
        text = f"dco pushing split: {TITLES[group]} on their own supply\n" + text.split("\n", 1)[1]
        (folder / f"pushing_{group}.sp").write_text(text)
        lines += toml_table("[[bench]]", {"name": f"pushing_{group}", "deck": str(out / f"pushing_{group}.sp"),
                                          "post": pushing["post"]})
    (folder / "pushing_split.toml").write_text("\n".join(lines))
    return [group for group in GROUPS if group in used], pushing["post"]


def figure(folder, post, *options):
    # the pushing bench's own post line, on one group's three runs
    command = post.split() + ["--dir", str(folder), *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        return None, result.stderr.strip().removeprefix("measure: error: ")
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return float(values["push_max_mhz_per_v"]), ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, comma separated")
    parser.add_argument("--groups", default=",".join(GROUPS), help="groups, comma separated")
    parser.add_argument("--jobs", type=int, default=1, help="simulations side by side")
    parser.add_argument("--out", type=pathlib.Path, default=OUT, help="folder for the copies, decks and runs")
    parser.add_argument("--table-only", action="store_true", help="tabulate the runs already in OUT/run")
    arguments = parser.parse_args()

    out = arguments.out
    try:
        present, post = write(out)
    except GroupError as error:
        raise SystemExit(str(error)) from None
    asked = arguments.groups.split(",")
    unknown = [group for group in asked if group not in GROUPS]
    if unknown:
        raise SystemExit(f"unknown groups {', '.join(unknown)} (known: {', '.join(GROUPS)})")
    groups = [group for group in asked if group in present]
    corners = arguments.corners.split(",")
    runs = out / "run"

    if not arguments.table_only and groups:
        command = ["signoff", "sim", str(out / "pushing_split.toml"), *[f"pushing_{group}" for group in groups],
                   "--corner", ",".join(corners), "--schematic", "--samples", "0", "-j", str(arguments.jobs),
                   "--out", str(runs)]
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT)

    # table
    print()
    print("| Group (own supply stepped 1.14, 1.20, 1.26 V) | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    notes = []
    for group in asked:
        cells = []
        for corner in corners:
            if group not in present:
                cells.append("no instance")
                continue
            folder = ROOT / runs / "spec" / f"pushing_{group}" / corner
            if not folder.exists():
                cells.append("not run")
                continue
            value, error = figure(folder, post)
            if value is None:
                # a run still starting at 1.14 V keeps its slope from 1.20 to 1.26 V, marked as such
                upper, _ = figure(folder, post, "--supplies", "1.20,1.26")
                notes.append(f"{group} at {corner}: {error}")
                cells.append("failed" if upper is None else f"failed ({upper:.0f} from 1.20 to 1.26 V)")
            else:
                cells.append(f"{value:.0f}")
        print(f"| {TITLES[group]} | " + " | ".join(cells) + " |")
    print()
    print("MHz/V, the steepest slope between adjacent supply points over the four extreme states.")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
