"""SPICE subcircuit of kit standard cells from a flat Yosys JSON netlist."""
import json
import re
import sys

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
TIE_PINS = {"HI", "LO"}
IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class NetlistError(Exception):
    pass


def read_kit(path):
    """Return {subckt name: [port, ...]} from a SPICE library file."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"cannot read kit SPICE {path}: {e.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    kit = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            kit[words[1]] = [w for w in words[2:] if "=" not in w]
    if not kit:
        raise NetlistError(f"no .subckt found in kit SPICE {path}")
    return kit


def read_netlist(path):
    """Return (name, module) of the top module in a Yosys JSON file."""
    try:
        with open(path) as f:
            data = json.load(f)
    except OSError as e:
        raise NetlistError(f"cannot read netlist {path}: {e.strerror}")
    except json.JSONDecodeError as e:
        raise NetlistError(f"netlist {path} is not valid JSON: {e.msg} at line {e.lineno}")
    mods = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(mods, dict) or not mods:
        raise NetlistError(f"netlist {path} has no Yosys modules")
    top = [n for n, m in mods.items() if str(m.get("attributes", {}).get("top", "0")).strip("0")]
    if len(top) != 1:
        top = [n for n, m in mods.items() if not m.get("attributes", {}).get("blackbox")]
    if len(top) != 1:
        raise NetlistError(f"netlist {path} has no single top module: {sorted(mods)}")
    return top[0], mods[top[0]]


def bit_labels(name, info):
    """Return (bit, label) pairs of a port or net, left to right as declared."""
    bits = info["bits"]
    offset = info.get("offset", 0)
    upto = info.get("upto", 0)
    base = name.upper()
    labels = []
    for i, bit in enumerate(bits):
        index = offset + (len(bits) - 1 - i if upto else i)
        labels.append((bit, base if len(bits) == 1 else f"{base}{index}"))
    return reversed(labels)


def convert(name, mod, kit):
    """Return the SPICE text of the subcircuit for module mod."""
    node = {}
    used = {"VDD", "VSS"}
    ports = []
    for pname, info in mod["ports"].items():
        for bit, label in bit_labels(pname, info):
            if not IDENT.fullmatch(label) or label in used:
                raise NetlistError(f"port {pname} gives node name {label}, which is invalid or taken")
            if isinstance(bit, str):
                raise NetlistError(f"port {label} is tied to constant {bit!r}")
            if bit in node:
                raise NetlistError(f"ports {node[bit]} and {label} are the same net")
            node[bit] = label
            used.add(label)
            ports.append(label)
    for nname, info in mod.get("netnames", {}).items():
        if info.get("hide_name"):
            continue
        for bit, label in bit_labels(nname, info):
            if isinstance(bit, int) and bit not in node and IDENT.fullmatch(label) and label not in used:
                node[bit] = label
                used.add(label)

    def fresh(label):
        while label in used:
            label += "_"
        used.add(label)
        return label

    def net(bit):
        if bit not in node:
            node[bit] = fresh(f"N{bit}")
        return node[bit]

    out = [f".subckt {name} " + " ".join(["VDD", "VSS"] + ports)]
    for k, (cname, cell) in enumerate(mod["cells"].items(), 1):
        ctype = cell["type"]
        if ctype not in kit:
            raise NetlistError(f"cell {cname}: type {ctype} not found in the kit SPICE")
        conns = cell.get("connections", {})
        extra = set(conns) - set(kit[ctype])
        if extra:
            raise NetlistError(f"cell {cname}: pins {sorted(extra)} not on kit {ctype}")
        pins = []
        for pin in kit[ctype]:
            if pin in POWER:
                pins.append(POWER[pin])
                continue
            bits = conns.get(pin, [])
            if not bits and pin in TIE_PINS and set(kit[ctype]) - set(POWER) <= TIE_PINS:
                pins.append(fresh(f"X{k}_{pin}"))
                continue
            if len(bits) != 1:
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} is unconnected or not one bit")
            if isinstance(bits[0], str):
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} is tied to constant "
                                   f"{bits[0]!r} without a tie cell")
            pins.append(net(bits[0]))
        out.append(f"X{k} " + " ".join(pins) + f" {ctype}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m ingcap.netlist2spice NETLIST.json KIT.spice OUT.spice", file=sys.stderr)
        return 2
    json_path, kit_path, out_path = argv
    try:
        kit = read_kit(kit_path)
        name, mod = read_netlist(json_path)
        try:
            text = convert(name, mod, kit)
        except (KeyError, TypeError, AttributeError, ValueError) as e:
            raise NetlistError(f"netlist {json_path} is malformed: {type(e).__name__} {e}")
        with open(out_path, "w") as f:
            f.write(f"* {name}: written by ingcap.netlist2spice\n" + text)
    except (NetlistError, OSError) as e:
        print(f"netlist2spice: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
