#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_SPICE = CELLS / "spice" / "sky130_fd_sc_hd.spice"
KIT_LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_PREFIX = "sky130_fd_sc_hd__"

# body and rail pins of every kit cell, with the block's rail each must reach
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
RAILS = ("VDD", "VSS")
TIME_LIMIT_S = 300


class NetlistError(Exception):
    pass


def spice_cards(text):
    """Cards with continuation lines joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError("continuation line before any card")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return [card.split() for card in cards]


def read_subckts(text):
    """Each subcircuit's name (lower case) with its pins and its instance cards."""
    subckts = {}
    current = None
    for tokens in spice_cards(text):
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {tokens[1]} opens inside {current}")
            current = tokens[1].lower()
            pins = [token for token in tokens[2:] if "=" not in token]
            subckts[current] = {"pins": pins, "instances": []}
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            subckts[current]["instances"].append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subckts


def kit_pin_orders(text):
    return {name: body["pins"] for name, body in read_subckts(text).items()}


def liberty_outputs(text, cells):
    """Output pins of the named cells, from their Liberty groups."""
    outputs = {}
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise NetlistError(f"{cell} is not in the Liberty")
        end = text.find("cell (", start + 1)
        body = text[start:end if end > 0 else len(text)]
        found = re.findall(r'\bpin \("(\w+)"\) \{\s*direction : "?output"?', body)
        if not found:
            raise NetlistError(f"{cell} has no output pin in the Liberty")
        outputs[cell] = set(found)
    return outputs


def cell_instances(subckt, pin_orders):
    """Each instance as (name, cell, signal pin to net), its rails checked and left out."""
    if any(rail not in subckt["pins"] for rail in RAILS):
        raise NetlistError(f"subcircuit lacks a rail of {', '.join(RAILS)}")
    if not subckt["instances"]:
        raise NetlistError("subcircuit has no instances")
    instances = []
    for tokens in subckt["instances"]:
        name = tokens[0]
        if not name.lower().startswith("x"):
            raise NetlistError(f"{name} is not a subcircuit instance")
        nodes = [token for token in tokens[1:] if "=" not in token]
        cell = nodes.pop().lower()
        if not cell.startswith(KIT_PREFIX) or cell not in pin_orders:
            raise NetlistError(f"{name}: {cell} is not a {KIT_PREFIX.rstrip('_')} cell")
        pins = pin_orders[cell]
        if len(nodes) != len(pins):
            raise NetlistError(f"{name}: {len(nodes)} nodes for the {len(pins)} pins of {cell}")
        signals = {}
        for pin, node in zip(pins, nodes):
            if pin in SUPPLY_PINS:
                if node != SUPPLY_PINS[pin]:
                    raise NetlistError(f"{name}: {pin} on {node}, not {SUPPLY_PINS[pin]}")
            elif node in RAILS:
                raise NetlistError(f"{name}: signal pin {pin} tied to {node}")
            else:
                signals[pin] = node
        instances.append((name, cell, signals))
    return instances


def cell_netlist(subckt, instances, outputs, module):
    """Structural Verilog of the instances, with a port driven by a cell taken as an output."""
    ports = [pin for pin in subckt["pins"] if pin not in RAILS]
    drivers = {}
    loads = set()
    for name, cell, signals in instances:
        for pin, net in signals.items():
            if pin in outputs[cell]:
                if net in drivers:
                    raise NetlistError(f"{net} is driven by both {drivers[net]} and {name}")
                drivers[net] = name
            else:
                loads.add(net)

    nets = sorted((set(drivers) | loads) - set(ports))
    for net in nets:
        if net not in drivers:
            raise NetlistError(f"inner net {net} has no driver")
        if net not in loads:
            raise NetlistError(f"inner net {net} drives nothing")
    for port in ports:
        if port not in drivers and port not in loads:
            raise NetlistError(f"port {port} is not connected")

    lines = [f"module {module} ({', '.join(ports)});"]
    lines += [f"  {'output' if port in drivers else 'input'} {port};" for port in ports]
    lines += [f"  wire {net};" for net in nets]
    for name, cell, signals in instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in signals.items())
        lines.append(f"  {cell} {name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def yosys_script(liberty, cells_verilog, rtl, gold, gate):
    return "\n".join([
        f"read_liberty -ignore_miss_func {liberty}",
        f"read_verilog {cells_verilog}",
        f"read_verilog -sv {rtl}",
        "proc",
        "flatten",
        f"miter -equiv -flatten -make_assert {gold} {gate} miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts -show-inputs -show-outputs miter",
        "",
    ])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spice", default=ROOT / "spice" / "ingmir_decoder.spice", type=Path)
    parser.add_argument("--rtl", default=ROOT / "rtl" / "ingmir_decoder.sv", type=Path)
    parser.add_argument("--subckt", default="ingmir_decoder")
    parser.add_argument("--work", default=ROOT / "build" / "logic" / "equivalence", type=Path)
    args = parser.parse_args()

    for path in (args.spice, args.rtl, KIT_SPICE, KIT_LIBERTY):
        if not path.is_file():
            raise NetlistError(f"missing file: {path}")
    if shutil.which("yosys") is None:
        raise NetlistError("missing tool: yosys")

    subckts = read_subckts(args.spice.read_text())
    if args.subckt not in subckts:
        raise NetlistError(f"no subcircuit {args.subckt} in {args.spice}")
    gate = f"{args.subckt}_cells"
    subckt = subckts[args.subckt]
    instances = cell_instances(subckt, kit_pin_orders(KIT_SPICE.read_text()))
    outputs = liberty_outputs(KIT_LIBERTY.read_text(), sorted({cell for _, cell, _ in instances}))
    netlist = cell_netlist(subckt, instances, outputs, gate)

    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    cells_verilog = work / f"{gate}.v"
    cells_verilog.write_text(netlist)
    script = work / "equivalence.ys"
    script.write_text(yosys_script(KIT_LIBERTY, cells_verilog, args.rtl.resolve(), args.subckt, gate))

    log_path = work / "yosys.log"
    log_path.unlink(missing_ok=True)
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(log_path), "-s", str(script)],
                                capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"yosys ran over {TIME_LIMIT_S} s")
    log = log_path.read_text() if log_path.is_file() else ""
    if "model found: FAIL!" in log:
        inputs = " ".join(f"{name}={value}" for name, value in re.findall(r"\\in_(\w+)\s+(\d+)", log))
        raise NetlistError(f"{args.spice.name} differs from {args.rtl.name} at {inputs or 'an unread input'}")
    if result.returncode != 0 or "no model found: SUCCESS!" not in log:
        raise NetlistError(f"yosys failed, see {log_path}")
    print(f"{args.spice.name} ({args.subckt}) equals {args.rtl.name} for every input code")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"decoder equivalence: {error}", file=sys.stderr)
        sys.exit(1)
