"""Writes the mapped sequencer as a SPICE subcircuit with supply pins, in the kit's cell port order."""
import re
import sys


def cell_ports(library):
    ports = {}
    for line in open(library):
        if line.lower().startswith(".subckt"):
            words = line.split()
            ports[words[1]] = words[2:]
    return ports


def net(name):
    name = name.strip().lstrip("\\").strip()
    return re.sub(r"[\[\]]", "_", name).rstrip("_")


def main(mapped, library, output):
    text = open(mapped).read()
    ports = cell_ports(library)
    header = re.search(r"module\s+(\w+)\s*\(([^)]*)\)\s*;", text)
    name, pins = header.group(1), [net(pin) for pin in header.group(2).split(",")]
    lines = [f"* {name}, mapped onto sg13g2_stdcell", f".subckt {name} {' '.join(pins)} VDD VSS"]

    # cell instances
    for cell, instance, body in re.findall(r"(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", text, re.S):
        connections = {pin: net(value) for pin, value in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
        connections.update(VDD="VDD", VSS="VSS")
        missing = [pin for pin in ports[cell] if pin not in connections]
        if missing:
            sys.exit(f"{instance}: {cell} pins {missing} unconnected")
        lines.append(f"X{net(instance).strip('_')} {' '.join(connections[pin] for pin in ports[cell])} {cell}")

    # A port driven by an assign has no cell behind it, so the netlist would leave it floating.
    assigns = re.findall(r"assign\s+(\S+)\s*=", text)
    if assigns:
        sys.exit(f"{assigns[0]} is driven by an assign, not by a cell")

    lines.append(f".ends {name}")
    open(output, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:4])
