"""Copies of the cells with each group of blocks on its own supply node, a `.global` node per group."""
import pathlib

from project_config import ROOT

SUPPLY = "vdd"
CAPACITORS = ("cap_cmim", "cap_rfcmim")


class GroupError(Exception):
    pass


def node(group):
    return f"{SUPPLY}_{group}"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def ports(cell):
    path = ROOT / "cells" / f"{cell}.spice"
    if not path.exists():
        return None
    for line in logical_lines(path.read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise GroupError(f"{path}: no .subckt {cell} line")


def instance_cell(words):
    # the cell of an instance is its last word that is not a parameter
    for index in range(len(words) - 1, 0, -1):
        if "=" not in words[index]:
            return index
    raise GroupError(f"instance without a cell: {' '.join(words)}")


def element_nets(words):
    # nets of one element line and whether it only stores charge
    kind = words[0][0].lower()
    if kind == "x":
        position = instance_cell(words)
        return words[1:position], words[position].lower() in CAPACITORS
    if kind in "rcl":
        return words[1:3], kind == "c"
    if kind == "m":
        return words[1:5], False
    return None, False


def unplaced(words, source):
    # a device of the kit at this level that draws from the supply
    nets, stores = element_nets(words)
    if nets is not None and SUPPLY in nets and not stores:
        raise GroupError(f"{source}: {words[0]} is on {SUPPLY} and in no supply group")


def rewrite(text, renames, handle):
    """Each logical line again, cell names renamed; handle(words, key) edits the other statements in place."""
    lines = []
    for line in logical_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            lines.append(line)
            continue
        key = words[0].lower()
        if key in (".subckt", ".ends"):
            if len(words) > 1:
                words[1] = renames.get(words[1], words[1])
        else:
            handle(words, key)
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def split_schematic(text, source, group_of, renames):
    """Moves the supply port of every instance that group_of(name, cell) names to that group's node."""
    used = set()

    def handle(words, key):
        if key == ".include":
            raise GroupError(f"{source}: no split copy for the include {words[1]}")
        if key.startswith("x"):
            position = instance_cell(words)
            cell = words[position]
            group = group_of(words[0], cell)
            cell_ports = ports(cell)
            if cell in renames:
                words[position] = renames[cell]
            elif group is not None:
                if cell_ports is None or SUPPLY not in cell_ports:
                    raise GroupError(f"{source}: {words[0]} ({cell}) has no {SUPPLY} port to move")
                if len(cell_ports) != position - 1:
                    raise GroupError(f"{source}: {words[0]} has {position - 1} nodes, "
                                     f"{cell} has {len(cell_ports)} ports")
                words[1 + cell_ports.index(SUPPLY)] = node(group)
                used.add(group)
            elif cell_ports is not None:
                if SUPPLY in cell_ports:
                    raise GroupError(f"{source}: {words[0]} ({cell}) is in no supply group")
            else:
                unplaced(words, source)
        elif not key.startswith("."):
            unplaced(words, source)

    return rewrite(text, renames, handle), used


def assign(nets, prefixes, owned):
    """The group of one device on the supply: by its nets' instance prefixes, else by the core-level nets it touches."""
    others = [net for net in nets if net not in (SUPPLY, "vss", "0")]
    by_prefix = {group for net in others for prefix, group in prefixes.items() if net.startswith(prefix)}
    if len(by_prefix) == 1:
        return by_prefix.pop()
    if len(by_prefix) > 1:
        raise GroupError(f"nets {' '.join(others)} belong to {', '.join(sorted(by_prefix))}")
    by_net = {owned[net] for net in others if net in owned}
    if len(by_net) == 1:
        return by_net.pop()
    if len(by_net) > 1:
        raise GroupError(f"nets {' '.join(others)} belong to {', '.join(sorted(by_net))}")
    if not others:
        raise GroupError("has no net but the rails")
    raise GroupError(f"no net of {' '.join(others)} belongs to a block")


def split_extracted(text, source, prefixes, owned, renames):
    """Moves every supply terminal of each device that conducts from the supply to its block's node; capacitors stay."""
    used, faults = set(), []

    def handle(words, key):
        if key.startswith("."):
            return
        nets, stores = element_nets(words)
        if nets is None:
            if SUPPLY in words[1:]:
                faults.append(f"{words[0]}: an element of this kind cannot be split")
            return
        # a shorted dummy carries no current, and a capacitor stays on the supply
        if set(nets) == {SUPPLY} or SUPPLY not in nets or stores:
            return
        try:
            group = assign(nets, prefixes, owned)
        except GroupError as error:
            faults.append(f"{words[0]}: {error}")
            return
        for index in range(1, 1 + len(nets)):
            if words[index] == SUPPLY:
                words[index] = node(group)
        used.add(group)

    text = rewrite(text, renames, handle)
    if faults:
        raise GroupError(f"{source}: {len(faults)} devices on {SUPPLY} could not be given a block:\n  "
                         + "\n  ".join(faults))
    return text, used


def read(path):
    path = pathlib.Path(path)
    full = path if path.is_absolute() else ROOT / path
    if not full.exists():
        raise GroupError(f"{path}: no such file")
    return full.read_text()
