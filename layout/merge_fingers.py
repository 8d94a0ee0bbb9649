#!/usr/bin/env python3
"""Merge the fingers of each MOS in an extracted netlist back into one device with ng fingers."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
TOKEN_AREA = 1e-18
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text, re.IGNORECASE)
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([number_, raw.rstrip()])
    return lines


def parse_mos(fields, where):
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{where}: {name} has a field {field!r} that is not key=value")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: {name} has no {key}")
    if parameters.get("m", "1") not in ("1", "1.0"):
        raise NetlistError(f"{where}: {name} has m={parameters['m']}, which this merge does not expect")
    return dict(name=name, drain=drain, gate=gate, source=source, bulk=bulk, model=model,
                parameters=parameters, where=where)


def merge(text, path="netlist"):
    lines = []
    groups = {}
    in_subckt = False
    subckt = 0
    for number_, line in logical_lines(text):
        where = f"{path}:{number_}"
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            in_subckt = True
        elif keyword == ".ends":
            in_subckt = False
            subckt += 1
        if in_subckt and keyword.startswith("x") and len(fields) > 5 and fields[5] in MOS_MODELS:
            device = parse_mos(fields, where)
            for key in ("ng", "nf"):
                if device["parameters"].get(key, "1") not in ("1", "1.0"):
                    raise NetlistError(f"{where}: {device['name']} already has {key}={device['parameters'][key]}")
            pair = tuple(sorted((device["drain"], device["source"])))
            key = (subckt, device["model"], device["gate"], device["bulk"], pair, device["parameters"]["l"])
            if key not in groups:
                groups[key] = []
                lines.append(("device", key))
            groups[key].append(device)
        else:
            lines.append(("line", line))
    if in_subckt:
        raise NetlistError(f"{path}: .subckt without .ends")
    return "\n".join(merged_line(groups[item]) if kind == "device" else item for kind, item in lines) + "\n"


def merged_line(devices):
    first = devices[0]
    drain, source = first["drain"], first["source"]
    width = 0.0
    drain_area = drain_perimeter = source_area = source_perimeter = 0.0
    for device in devices:
        p = device["parameters"]
        width += number(p["w"], device["where"])
        ad, pd = number(p.get("ad", "0"), device["where"]), number(p.get("pd", "0"), device["where"])
        as_, ps = number(p.get("as", "0"), device["where"]), number(p.get("ps", "0"), device["where"])
        if device["drain"] == drain:
            drain_area, drain_perimeter = drain_area + ad, drain_perimeter + pd
            source_area, source_perimeter = source_area + as_, source_perimeter + ps
        else:
            drain_area, drain_perimeter = drain_area + as_, drain_perimeter + ps
            source_area, source_perimeter = source_area + ad, source_perimeter + pd
    # the kit's MOS recomputes every junction when as is 0, so a source that Magic gave to a neighbour
    # gets a token area
    source_area = max(source_area, TOKEN_AREA)
    rest = {k: v for k, v in first["parameters"].items() if k not in ("w", "ad", "pd", "as", "ps")}
    fields = [first["name"], drain, first["gate"], source, first["bulk"], first["model"],
              f"w={width * 1e6:.6g}u", f"ng={len(devices)}",
              f"ad={drain_area * 1e12:.6g}p", f"pd={drain_perimeter * 1e6:.6g}u",
              f"as={source_area * 1e12:.6g}p", f"ps={source_perimeter * 1e6:.6g}u"]
    fields += [f"{k}={v}" for k, v in rest.items()]
    return " ".join(fields)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    if not arguments.netlist.is_file():
        sys.exit(f"merge_fingers: {arguments.netlist}: no such file")
    try:
        text = merge(arguments.netlist.read_text(), str(arguments.netlist))
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)


if __name__ == "__main__":
    main()
