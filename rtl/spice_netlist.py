"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as one SPICE subcircuit."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

CELL_PREFIX = "sky130_fd_sc_hd__"
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"


class NetlistError(Exception):
    pass


def kit_cells(path):
    """Pin order of every .subckt in the kit's cell SPICE, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path}: holds no .subckt")
    return cells


def bit_names(name, port):
    """SPICE names of a port's bits, in Yosys bit order (bus T[15:1] gives T1 ... T15)."""
    width = len(port["bits"])
    if width == 1 and "offset" not in port:
        return [name]
    offset = port.get("offset", 0)
    indices = [offset + width - 1 - i for i in range(width)] if port.get("upto") else [offset + i for i in range(width)]
    return [f"{name}{index}" for index in indices]


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_") or "n"


class Netlist:
    def __init__(self, module, top, port_order, cells):
        self.module = module
        self.top = top
        self.cells = cells
        self.names = {}
        self.taken = {"vdd", "vss"}
        self.lines = []
        self.ties = {}
        self.drivers = {}

        # PORTS
        ports = module["ports"]
        if sorted(port_order) != sorted(ports):
            raise NetlistError(f"port order {' '.join(port_order)} does not list exactly the ports {' '.join(ports)} of {top}")
        self.pins = ["VDD", "VSS"]
        self.inputs = []
        for name in port_order:
            port = ports[name]
            if port["direction"] not in ("input", "output"):
                raise NetlistError(f"port {name} is {port['direction']}; only inputs and outputs are mapped")
            for bit, pin in zip(port["bits"], bit_names(name, port)):
                if pin.lower() in self.taken:
                    raise NetlistError(f"port bit {pin} clashes with another pin name (SPICE ignores case)")
                self.taken.add(pin.lower())
                self.pins.append(pin)
                if port["direction"] == "input":
                    if isinstance(bit, str):
                        raise NetlistError(f"input {pin} is tied to constant {bit!r} inside {top}")
                    self.inputs.append(pin)
                    self.claim(bit, pin, f"input {pin}")
                    self.drivers[bit] = f"input {pin}"
                elif isinstance(bit, str):
                    self.tie_output(pin, bit)
                else:
                    self.claim(bit, pin, f"output {pin}")

        # NAMED NETS
        for name, net in module["netnames"].items():
            if net.get("hide_name"):
                continue
            for bit, label in zip(net["bits"], bit_names(spice_name(name), net)):
                if isinstance(bit, int) and bit not in self.names:
                    self.names[bit] = self.reserve(label)

    def reserve(self, label):
        while label.lower() in self.taken:
            label += "_"
        self.taken.add(label.lower())
        return label

    def claim(self, bit, pin, what):
        if bit in self.names:
            raise NetlistError(f"{what} shares its net with {self.names[bit]}; a buffer is needed between two ports")
        self.names[bit] = pin

    def net(self, bit, where):
        if isinstance(bit, int):
            if bit not in self.names:
                self.names[bit] = self.reserve(f"n{bit}")
            return self.names[bit]
        if bit in ("0", "1"):
            return self.tie(bit)
        raise NetlistError(f"{where} is connected to {bit!r}, which has no logic level")

    def tie(self, level):
        if level not in self.ties:
            label = self.reserve("tie_hi" if level == "1" else "tie_lo")
            self.ties[level] = label
            open_pin = self.reserve("tie_open")
            self.emit_tie("Xtie_hi" if level == "1" else "Xtie_lo", {"HI": label, "LO": open_pin} if level == "1" else {"HI": open_pin, "LO": label})
        return self.ties[level]

    def tie_output(self, pin, level):
        if level not in ("0", "1"):
            raise NetlistError(f"output {pin} is {level!r}, which has no logic level")
        spare = self.reserve(f"{pin}_tie_open")
        self.emit_tie(f"Xtie_{pin}", {"HI": pin, "LO": spare} if level == "1" else {"HI": spare, "LO": pin})

    def emit_tie(self, instance, nets):
        if TIE_CELL not in self.cells:
            raise NetlistError(f"a constant needs {TIE_CELL}, which the kit's cell SPICE does not hold")
        self.lines.append(" ".join([instance] + [POWER.get(pin) or nets[pin] for pin in self.cells[TIE_CELL]] + [TIE_CELL]))

    def instances(self):
        used = set()
        for name, cell in self.module["cells"].items():
            kind = cell["type"]
            where = f"cell {name} ({kind})"
            if not kind.startswith(CELL_PREFIX) or kind not in self.cells:
                raise NetlistError(f"{where} is not a cell of the kit's cell SPICE")
            directions = cell.get("port_directions")
            if not directions:
                raise NetlistError(f"{where} has no pin directions; read the Liberty with read_liberty -lib before writing the JSON")
            connections = cell["connections"]
            extra = set(connections) - set(self.cells[kind])
            if extra:
                raise NetlistError(f"{where} has pins {' '.join(sorted(extra))} that its kit subcircuit lacks")

            instance = "X" + (spice_name(name) if not cell.get("hide_name") else str(len(used) + 1))
            while instance.lower() in used:
                instance += "_"
            used.add(instance.lower())

            nodes = []
            for pin in self.cells[kind]:
                if pin in POWER:
                    nodes.append(POWER[pin])
                    continue
                bits = connections.get(pin, [])
                if len(bits) > 1:
                    raise NetlistError(f"{where} pin {pin} has {len(bits)} bits")
                if not bits:
                    if directions.get(pin) != "output":
                        raise NetlistError(f"{where} input {pin} is unconnected")
                    nodes.append(self.reserve(f"{instance}_{pin}_open"))
                    continue
                bit = bits[0]
                if directions.get(pin) == "output":
                    if not isinstance(bit, int):
                        raise NetlistError(f"{where} output {pin} drives constant {bit!r}")
                    if bit in self.drivers:
                        raise NetlistError(f"{where} output {pin} and {self.drivers[bit]} drive the same net")
                    self.drivers[bit] = f"{where} output {pin}"
                nodes.append(self.net(bit, f"{where} pin {pin}"))
            self.lines.append(" ".join([instance] + nodes + [kind]))

        # Every net that is read or leaves the subcircuit must have exactly one driver.
        for name, cell in self.module["cells"].items():
            for pin, bits in cell["connections"].items():
                if cell["port_directions"].get(pin) != "output":
                    for bit in bits:
                        if isinstance(bit, int) and bit not in self.drivers:
                            raise NetlistError(f"cell {name} pin {pin} reads net {self.names.get(bit, bit)}, which nothing drives")
        for port in self.module["ports"].values():
            if port["direction"] == "output":
                for bit in port["bits"]:
                    if isinstance(bit, int) and bit not in self.drivers:
                        raise NetlistError(f"output {self.names[bit]} is not driven by any cell")

    def text(self, generator, source):
        header = [f"* Generated by {generator} from {source}; do not edit.", f".subckt {self.top} " + " ".join(self.pins)]
        return "\n".join(header + self.lines + [f".ends {self.top}", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--top", default="saarl_encoder")
    parser.add_argument("--ports", nargs="+", default=["CLK", "RST_N", "T", "D"], help="subcircuit port order after VDD VSS")
    parser.add_argument("--source", help="RTL named in the first line (default rtl/TOP.sv)")
    parser.add_argument("--cells", help="kit cell SPICE (default from PDK_ROOT)")
    args = parser.parse_args()

    try:
        cells_path = args.cells
        if not cells_path:
            if "PDK_ROOT" not in os.environ:
                raise NetlistError("PDK_ROOT is not set and --cells is not given")
            cells_path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        cells = kit_cells(cells_path)

        path = Path(args.json)
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
        try:
            design = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise NetlistError(f"{path}: {error}") from None
        module = design.get("modules", {}).get(args.top)
        if module is None:
            raise NetlistError(f"{path}: no module {args.top}")

        netlist = Netlist(module, args.top, args.ports, cells)
        netlist.instances()
        text = netlist.text("rtl/spice_netlist.py", args.source or f"rtl/{args.top}.sv")
    except NetlistError as error:
        sys.exit(f"spice_netlist: {error}")

    Path(args.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(args.spice).write_text(text)


if __name__ == "__main__":
    main()
