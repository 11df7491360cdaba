#!/usr/bin/env python3
"""Write the synthesised ctrl (Yosys JSON) as an ngspice subcircuit of sg13g2_stdcell instances.

    python3 scripts/ctrl_spice.py build/ctrl/ctrl.json build/netlist/ctrl.spice

Every instance is written in the kit's own pin order, read from the .subckt lines of
$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, with VDD/VSS on
DVDD/DVSS. The script stops with a one-line error, and writes nothing, on any cell that the kit
does not have, any pin that the kit's cell does not have or that is left unconnected as an input,
a constant left on a pin (tie cells must carry constants), a net with no driver or two, a port
that no cell drives or reads, or ports that are not ctrl's. A cell output that nothing reads
(an unused Q_N) gets a net of its own, named nc_<instance>_<pin>. Instances that Yosys named itself
are numbered Xc1, Xc2, ...
"""
import json
import os
import re
import sys

TOP = "ctrl"
# The subcircuit's ports in the architecture's order.
PORTS = (["DVDD", "DVSS", "CLK", "RST_N"]
         + [f"D[{i}]" for i in range(7, -1, -1)]
         + [f"T[{i}]" for i in range(14, -1, -1)]
         + [f"B[{i}]" for i in range(3, -1, -1)])
POWER = {"VDD": "DVDD", "VSS": "DVSS"}


class MapError(Exception):
    pass


def kit_pins(path):
    """Return {cell: [pins in the kit's order]} from the kit's SPICE library."""
    pins = {}
    with open(path) as f:
        for line in f:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    if not pins:
        raise MapError(f"no .subckt lines in {path}")
    return pins


def clean(name):
    """A SPICE-safe net or instance name from a Yosys name."""
    name = name.lstrip("\\$")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    """Return {bit: name}: port bits by their port names, other bits by a public name."""
    names = {}
    for pname, port in module["ports"].items():
        bits = port["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, str):
                raise MapError(f"port {pname} bit {i} is the constant {bit!r}")
            names[bit] = pname if len(bits) == 1 else f"{pname}[{i}]"
    used = set(names.values())
    # Public names first (hide_name 0), shortest first, so names are stable and readable.
    items = sorted(module["netnames"].items(),
                   key=lambda kv: (kv[1].get("hide_name", 0), len(kv[0]), kv[0]))
    counter = 0
    for nname, net in items:
        bits = net["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            if net.get("hide_name", 0):
                counter += 1
                cand = f"n{counter}"
            else:
                cand = clean(nname if len(bits) == 1 else f"{nname}_{i}")
            while cand in used:
                counter += 1
                cand = f"{cand}_{counter}"
            names[bit] = cand
            used.add(cand)
    return names


def write(json_path, out_path, lib_path):
    with open(json_path) as f:
        design = json.load(f)
    modules = design.get("modules", {})
    if TOP not in modules:
        raise MapError(f"{json_path} has no module {TOP}")
    module = modules[TOP]
    pins = kit_pins(lib_path)

    names = net_names(module)
    have = sorted(names[b] for p in module["ports"].values() for b in p["bits"]) + ["DVDD", "DVSS"]
    if sorted(have) != sorted(PORTS):
        raise MapError(f"module {TOP} ports {sorted(have)} are not {sorted(PORTS)}")

    insts = []                       # (instance, cell type, [(pin, net, direction)])
    hidden = 0
    for iname, cell in sorted(module["cells"].items()):
        ctype = cell["type"]
        if ctype not in pins:
            raise MapError(f"cell {iname} of type {ctype} is not a sg13g2_stdcell cell")
        conns = cell["connections"]
        dirs = cell.get("port_directions", {})
        for pin in conns:
            if pin not in pins[ctype]:
                raise MapError(f"cell {iname} ({ctype}) has pin {pin} that the kit's cell lacks")
        if cell.get("hide_name", 0):
            hidden += 1
            inst = f"Xc{hidden}"
        else:
            inst = "X" + clean(iname)
        nodes = []
        for pin in pins[ctype]:
            if pin in POWER and pin not in conns:
                nodes.append((pin, POWER[pin], "power"))
                continue
            bits = conns.get(pin, [])
            if len(bits) > 1:
                raise MapError(f"cell {iname} pin {pin} has {len(bits)} bits")
            if pin not in dirs:
                raise MapError(f"cell {iname} ({ctype}) pin {pin} has no direction")
            if not bits:
                if dirs[pin] == "output":
                    nodes.append((pin, f"nc_{inst[1:]}_{pin}", "output"))
                    continue
                raise MapError(f"cell {iname} ({ctype}) input pin {pin} is unconnected")
            bit = bits[0]
            if isinstance(bit, str):
                raise MapError(f"cell {iname} ({ctype}) pin {pin} is the constant {bit!r}")
            if bit not in names:            # a net that Yosys left without a name
                names[bit] = f"nb{bit}"
            nodes.append((pin, names[bit], dirs[pin]))
        insts.append((inst, ctype, nodes))

    # Every net: one driver (a cell output or an input port), and read by something (a cell
    # input or an output port); an output that nothing reads is named nc_<instance>_<pin>.
    in_ports = {names[b] for p in module["ports"].values() if p["direction"] == "input"
                for b in p["bits"]}
    out_ports = {names[b] for p in module["ports"].values() if p["direction"] == "output"
                 for b in p["bits"]}
    drivers, readers = {}, {}
    for inst, _, nodes in insts:
        for pin, net, d in nodes:
            if d == "output":
                drivers.setdefault(net, []).append(f"{inst}.{pin}")
            elif d == "input":
                readers.setdefault(net, []).append(f"{inst}.{pin}")
    for net, drv in drivers.items():
        if len(drv) > 1 or net in in_ports:
            raise MapError(f"net {net} has more than one driver: {', '.join(drv)}")
    for net, rd in readers.items():
        if net not in drivers and net not in in_ports:
            raise MapError(f"net {net} is read by {rd[0]} but driven by nothing")
    for port in sorted(in_ports | out_ports):
        if port not in readers and port not in drivers:
            raise MapError(f"port {port} connects to no cell")
        if port in out_ports and port not in drivers:
            raise MapError(f"output port {port} is driven by no cell")
    lines = []
    for inst, ctype, nodes in insts:
        row = []
        for pin, net, d in nodes:
            if d == "output" and net not in readers and net not in out_ports \
                    and not net.startswith("nc_"):
                net = f"nc_{inst[1:]}_{pin}"
            row.append(net)
        lines.append(f"{inst} {' '.join(row)} {ctype}")

    text = [f"* {TOP}: synthesised from rtl/ctrl.sv onto sg13g2_stdcell by scripts/ctrl_synth.tcl,",
            "* written by scripts/ctrl_spice.py. Cells in the kit's pin order, VDD/VSS on DVDD/DVSS.",
            f".subckt {TOP} " + " ".join(PORTS)]
    text += lines
    text += [f".ends {TOP}", ""]
    tmp = out_path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(text))
    os.replace(tmp, out_path)
    return len(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: ctrl_spice.py CTRL_JSON OUT_SPICE", file=sys.stderr)
        return 2
    root = os.environ.get("PDK_ROOT")
    if not root:
        print("ctrl_spice: PDK_ROOT is not set", file=sys.stderr)
        return 1
    lib = os.path.join(root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    try:
        n = write(argv[1], argv[2], lib)
    except (MapError, OSError, ValueError, KeyError) as e:
        print(f"ctrl_spice: {e}", file=sys.stderr)
        return 1
    print(f"ctrl_spice: {n} cells written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
