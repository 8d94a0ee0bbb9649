#!/usr/bin/env python3
"""Power of each block in the states bench, each block on its own supply node behind a 0 V meter."""
import argparse
import os
import pathlib
import subprocess
import sys

from project_config import ROOT, bench, configuration, project_settings, toml_table
from supply_groups import GroupError, node, read, split_extracted, split_schematic

sys.path.insert(0, str(ROOT))
from measure.cli import build_parser, label, state_window  # noqa: E402
from measure.wave import MeasureError, average, read_wrdata  # noqa: E402

OUT = pathlib.Path("build/power_split")
EXTRACTED = pathlib.Path("build/merge/dco_core.spice")
CORNERS = ["tt_1v20_27c", "ff_1v32_m40c"]

TITLES = {
    "pair": "pair, tops and bridges",
    "digitizer1": "digitizer 1 (tp to g1)",
    "digitizer2": "digitizer 2 (tn to g2)",
    "startup": "start-up",
    "loop": "amplitude loop",
    "banks": "fine and range banks",
    "buffer": "buffer",
    "divider": "divider",
    "bias": "bias",
}

# schematic: instances of dco_core and dco_top
INSTANCES = {
    "xpair": "pair", "xdig1": "digitizer1", "xdig2": "digitizer2", "xstart": "startup", "xloop": "loop",
    "xfine": "banks", "xrange": "banks", "xbuf": "buffer", "xdiv": "divider", "xbias": "bias",
}

# extracted core: inner nets carry their instance's name, and a few core-level nets are driven by one block
PREFIXES = {
    "xpair_": "pair", "xdig1_": "digitizer1", "xdig2_": "digitizer2", "xstart_": "startup", "xloop_": "loop",
    "xfine_": "banks", "xrange_": "banks",
}
OWNED = {
    "g1": "digitizer1", "g2": "digitizer2", "gp1": "pair", "gp2": "pair", "bias": "loop", "loop_ref": "loop",
    "kick": "startup", "en_b": "startup", "pre": "startup",
}
RENAMES = {"dco_core": "dco_core_split", "dco_top": "dco_top_split"}
REST = "rest"


def meter(group):
    return f"vm_{group}"


def group_of(name, cell):
    return INSTANCES.get(name.lower())


def core_copy(netlist):
    if netlist == "schematic":
        return split_schematic(read("cells/dco_core.spice"), "cells/dco_core.spice", group_of, RENAMES)
    if not (ROOT / EXTRACTED).exists():
        raise GroupError(f"{EXTRACTED}: no such file; the extracted core with merged fingers is built from the "
                         f"drawn layout before this split can run")
    return split_extracted(read(EXTRACTED), str(EXTRACTED), PREFIXES, OWNED, RENAMES)


def edit(text, old, new, source):
    if text.count(old) != 1:
        raise GroupError(f"{source}: expected one {old.strip()!r}")
    return text.replace(old, new)


def write(out, netlist):
    folder = ROOT / out
    folder.mkdir(parents=True, exist_ok=True)
    core, used_core = core_copy(netlist)
    top, used_top = split_schematic(read("cells/dco_top.spice"), "cells/dco_top.spice", group_of, RENAMES)
    groups = [group for group in TITLES if group in used_core | used_top]
    missing = [group for group in TITLES if group not in groups]
    if missing:
        raise GroupError(f"no device found for {', '.join(missing)}")
    (folder / "dco_core_split.spice").write_text(core)
    (folder / "dco_top_split.spice").write_text(".global " + " ".join(node(group) for group in groups) + "\n" + top)

    # the states deck with a meter into each group
    settings = configuration()
    states = bench(settings, "states")
    source = states["deck"]
    deck = (ROOT / source).read_text()
    meters = ["* a 0 V meter from the bench's supply into each block"]
    meters += [f"{meter(group)} vdd {node(group)} 0" for group in groups]
    currents = " ".join(f"i({meter(group)})" for group in groups)
    deck = edit(deck, ".include cells/dco_top.spice\n",
                f".include {out / 'dco_top_split.spice'}\n.include {out / 'dco_core_split.spice'}\n", source)
    deck = edit(deck, " dco_top\n", " dco_top_split\n", source)
    deck = edit(deck, ".include benches/ip_load.inc\n", ".include benches/ip_load.inc\n\n" + "\n".join(meters) + "\n",
                source)
    saves = [line for line in deck.splitlines() if line.startswith("save ")]
    writes = [line for line in deck.splitlines() if line.startswith("wrdata states.dat ")]
    if len(saves) != 1 or len(writes) != 1:
        raise GroupError(f"{source}: expected one save line and one wrdata states.dat line")
    deck = edit(deck, saves[0] + "\n", f"{saves[0]} v(vdd_src) {currents}\n", source)
    deck = edit(deck, writes[0] + "\n", f"{writes[0]}\nwrdata supplies.dat v(vdd_src) i(vdd) {currents}\n", source)
    title = f"dco power split: states with each block on its own metered supply ({netlist} core)"
    deck = title + "\n" + deck.split("\n", 1)[1]
    (folder / "power_split.sp").write_text(deck)

    lines = project_settings(settings)
    lines += toml_table("[[bench]]", {"name": "power_split", "deck": str(out / "power_split.sp"),
                                      "post": states["post"]})
    (folder / "power_split.toml").write_text("\n".join(lines))
    return groups, states["post"]


def split_powers(folder, post, groups):
    # each block's average power over each state's window, as the states measure takes the total
    arguments = build_parser().parse_args(post.split()[3:] + ["--dir", str(folder)])
    wave = read_wrdata(folder / "supplies.dat")
    supply = wave["vdd_src"]
    series = {group: wave[f"i({meter(group)})"] * supply for group in groups}
    series["total"] = -wave["i(vdd)"] * supply
    series[REST] = series["total"] - sum(series[group] for group in groups)
    powers = {}
    for index, (band, code) in enumerate(arguments.states):
        begin, end = state_window(arguments, index)
        powers[label(band, code)] = {name: average(wave.time, values, begin, end, f"split {name}") * 1e3
                                     for name, values in series.items()}
    return powers


def measured(folder, post):
    # the states bench's own figures on the same run, at the supply that the run held
    supply = read_wrdata(folder / "supplies.dat")["vdd_src"]
    environment = dict(os.environ, SIGNOFF_VDD=f"{supply.mean():.6g}")
    result = subprocess.run(post.split() + ["--dir", str(folder)], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    if result.returncode:
        raise MeasureError(result.stderr.strip().removeprefix("measure: error: "))
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", choices=["schematic", "extracted"], default="schematic",
                        help=f"the core's schematic, or its extraction in {EXTRACTED}")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, comma separated")
    parser.add_argument("--jobs", type=int, default=1, help="simulations side by side")
    parser.add_argument("--out", type=pathlib.Path, help=f"folder for the copies, deck and runs ({OUT}/NETLIST)")
    parser.add_argument("--table-only", action="store_true", help="tabulate the runs already in OUT/run")
    arguments = parser.parse_args()

    out = arguments.out or OUT / arguments.netlist
    try:
        groups, post = write(out, arguments.netlist)
    except GroupError as error:
        raise SystemExit(f"power split: {error}") from None
    corners = arguments.corners.split(",")
    runs = out / "run"

    # the split copies hold the core, so the listed core's layout does not enter
    if not arguments.table_only:
        command = ["signoff", "sim", str(out / "power_split.toml"), "power_split", "--corner", ",".join(corners),
                   "--schematic", "--samples", "0", "-j", str(arguments.jobs), "--out", str(runs)]
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT)

    # one column for b0_c00 and one for the state of the highest total, at each corner
    columns, failures = [], []
    for corner in corners:
        folder = ROOT / runs / "spec" / "power_split" / corner
        try:
            powers = split_powers(folder, post, groups)
            figures = measured(folder, post)
        except MeasureError as error:
            failures.append(f"{corner}: {error}")
            continue
        peak = max(powers, key=lambda state: powers[state]["total"])
        for state in dict.fromkeys(["b0_c00", peak]):
            columns.append((f"{corner} {state}", powers[state], figures[f"power_{state}_mw"]))

    if not columns:
        for failure in failures:
            print(f"no split at {failure}")
        return 1
    print()
    print(f"Power in mW, {arguments.netlist} core, each state's window as in the states bench.")
    print()
    print("| Block | " + " | ".join(title for title, _, _ in columns) + " |")
    print("|---|" + "---|" * len(columns))
    for name in groups + [REST, "total"]:
        title = {REST: "next stage and supply resistor (rest)", "total": "total"}.get(name, TITLES.get(name))
        print(f"| {title} | " + " | ".join(f"{powers[name]:.2f}" for _, powers, _ in columns) + " |")
    print("| states bench power | " + " | ".join(f"{figure:.2f}" for _, _, figure in columns) + " |")
    for failure in failures:
        print(f"no split at {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
