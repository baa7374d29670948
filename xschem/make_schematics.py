#!/usr/bin/env python3
import argparse
import os
import re
import sys
import textwrap
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

MOSFET_PINS = ("D", "G", "S", "B")
MODELS = {
    "sky130_fd_pr__nfet_01v8": ("nfet_01v8", MOSFET_PINS, ("W", "L", "nf")),
    "sky130_fd_pr__nfet_01v8_lvt": ("nfet_01v8_lvt", MOSFET_PINS, ("W", "L", "nf")),
    "sky130_fd_pr__pfet_01v8": ("pfet_01v8", MOSFET_PINS, ("W", "L", "nf")),
    "sky130_fd_pr__pfet_01v8_lvt": ("pfet_01v8_lvt", MOSFET_PINS, ("W", "L", "nf")),
    # xschem lists the resistor pins in the order of the pin boxes in the kit symbol (M P B),
    # not by pinnumber, so the leaf gives them in that order and the netlist keeps r0 and r1
    "sky130_fd_pr__res_xhigh_po": ("res_xhigh_po", ("M", "P", "B"), ("W", "L")),
    # the width that the kit draws is in the name, so only L is given
    "sky130_fd_pr__res_xhigh_po_0p69": ("res_xhigh_po_0p69", ("M", "P", "B"), ("L",)),
    "sky130_fd_pr__res_xhigh_po_1p41": ("res_xhigh_po_1p41", ("M", "P", "B"), ("L",)),
    "sky130_fd_pr__cap_mim_m3_1": ("cap_mim_m3_1", ("c0", "c1"), ("W", "L")),
}

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
NET = re.compile(r"[A-Za-z0-9_]+$")
NUMBER = re.compile(r"[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$")

ROW_PITCH = 160
ROWS_PER_COLUMN = 8
REASON_WIDTH = 44
REASON_LINE = 16
CHARACTER_WIDTH = 7
PORT_PITCH = 40
FIRST_COLUMN = 300


class LeafError(Exception):
    pass


def parse_leaf(path):
    text = Path(path).read_text()
    cell = None
    ports = []
    devices = []
    group = ""
    ended = False

    for line_number, raw in enumerate(text.splitlines(), 1):
        def fail(message):
            raise LeafError(f"{path}:{line_number}: {message}: {raw.strip()}")

        line = raw.strip()
        if not line:
            continue
        if ended:
            fail("text after .ends")
        if line.startswith("*"):
            if cell is None:
                fail("group label before .subckt")
            group = line[1:].strip()
            continue

        code, _, reason = line.partition(";")
        words = code.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if cell is not None:
                fail("second .subckt")
            if len(words) < 3 or not NAME.match(words[1]):
                fail("expected .subckt NAME PORT...")
            cell = words[1]
            ports = words[2:]
            for port in ports:
                if not NET.match(port):
                    fail(f"bad port name {port}")
            if len(set(ports)) != len(ports):
                fail("repeated port")
            continue
        if keyword == ".ends":
            if cell is None:
                fail(".ends before .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1] != cell):
                fail(f"expected .ends or .ends {cell}")
            ended = True
            continue
        if cell is None:
            fail("device before .subckt")
        if keyword[0] != "x":
            fail("only X device lines are accepted")

        model_index = next((i for i, word in enumerate(words) if "=" in word), len(words)) - 1
        if model_index < 1:
            fail("missing model")
        model = words[model_index]
        if model not in MODELS:
            fail(f"unknown model {model}")
        symbol, pins, allowed = MODELS[model]
        nets = words[1:model_index]
        if len(nets) != len(pins):
            fail(f"{model} needs {len(pins)} pins ({' '.join(pins)}), found {len(nets)}")
        for net in nets:
            if not NET.match(net):
                fail(f"bad net name {net}")

        name = words[0]
        if not NAME.match(name) or len(name) < 2:
            fail(f"bad device name {name}")
        if any(device["name"].lower() == name.lower() for device in devices):
            fail(f"repeated device {name}")

        params = {}
        for word in words[model_index + 1:]:
            key, equals, value = word.partition("=")
            if not equals or key not in allowed:
                fail(f"unknown parameter {word} for {model}")
            if key in params:
                fail(f"repeated parameter {key}")
            if not NUMBER.match(value) or float(value) <= 0:
                fail(f"{key} must be a positive number")
            params[key] = value
        for key in ("W", "L"):
            if key in allowed and key not in params:
                fail(f"missing {key}")
        if "nf" in allowed:
            params.setdefault("nf", "1")
            if not params["nf"].isdigit():
                fail("nf must be a positive integer")

        devices.append({
            "name": name, "model": model, "symbol": symbol,
            "nets": dict(zip(pins, nets)), "params": params,
            "reason": reason.strip(), "group": group,
        })

    if cell is None:
        raise LeafError(f"{path}: no .subckt line")
    if not ended:
        raise LeafError(f"{path}: no .ends line")
    if not devices:
        raise LeafError(f"{path}: no devices")
    return cell, ports, devices


def kit_symbols():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LeafError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "sky130A" / "libs.tech" / "xschem" / "sky130_fd_pr"
    symbols = {}
    for symbol, pins, _ in MODELS.values():
        text = (folder / f"{symbol}.sym").read_text()
        spots = {}
        for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.M):
            left, top, right, bottom = (float(value) for value in match.groups()[:4])
            spots[match.group(5)] = ((left + right) / 2, (top + bottom) / 2)
        if tuple(spots) != pins:
            raise LeafError(f"{symbol}.sym lists pins {' '.join(spots)}, expected {' '.join(pins)}")
        symbols[symbol] = {"pins": spots, "template": template_of(text)}
    return symbols


def template_of(text):
    # the template is stored twice escaped: once for the file, once for the quoted string
    body = re.search(r'template="(.*?)(?<!\\)"', text, re.S).group(1)
    body = body.replace('\\\\"', '"').replace("\\{", "{").replace("\\}", "}")
    return re.findall(r'(\w+)=("[^"]*"|\S+)', body)


def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def escape(text):
    return re.sub(r"([{}\\])", r"\\\1", text)


def text_item(text, x, y, size, layer=None):
    extra = f"layer={layer}" if layer is not None else ""
    return f"T {{{escape(text)}}} {number(x)} {number(y)} 0 0 {size} {size} {{{extra}}}"


def port_directions(ports, devices):
    # a port seen only on gates is an input, every other one is drawn as inout because
    # drain and source are interchangeable, so no output can be told apart from the netlist
    roles = {port: set() for port in ports}
    for device in devices:
        for pin, net in device["nets"].items():
            if net in roles:
                mosfet = device["symbol"].startswith(("nfet", "pfet"))
                roles[net].add(pin if mosfet else "passive")
    return {port: "in" if used == {"G"} else "inout" for port, used in roles.items()}


def instance(symbol, x, y, flip, attributes):
    body = "\n".join(f"{key}={value}" for key, value in attributes)
    return f"C {{{symbol}}} {number(x)} {number(y)} 0 {flip} {{{body}}}"


def device_attributes(device, template):
    overrides = dict(device["params"])
    overrides["name"] = device["name"][1:]
    attributes = []
    for key, value in template:
        if key == "model" and value != device["symbol"]:
            raise LeafError(f"kit template of {device['symbol']} names model {value}")
        if key in ("mult", "MF"):
            value = "1"
        attributes.append((key, overrides.pop(key, value)))
    if overrides:
        raise LeafError(f"kit template of {device['symbol']} lacks {sorted(overrides)}")
    return attributes


def make_schematic(ports, devices, source, symbols):
    lines = [text_item(f"Generated by xschem/make_schematics.py from {source}. "
                       "Do not edit by hand.", 0, -260, 0.4)]

    # ports
    directions = port_directions(ports, devices)
    pin_symbols = {"in": "devices/ipin.sym", "inout": "devices/iopin.sym"}
    for index, port in enumerate(ports):
        lines.append(instance(pin_symbols[directions[port]], 0, index * PORT_PITCH, 0,
                              [("name", f"p{index + 1}"), ("lab", port)]))

    # devices, a column per group
    groups = []
    for device in devices:
        if not groups or groups[-1][0] != device["group"]:
            groups.append((device["group"], []))
        groups[-1][1].append(device)

    x = FIRST_COLUMN
    label_count = 0
    for label, members in groups:
        if label:
            lines.append(text_item(label, x - 40, -160, 0.5))
        for start in range(0, len(members), ROWS_PER_COLUMN):
            y = 0
            widest = 0
            for device in members[start:start + ROWS_PER_COLUMN]:
                kit = symbols[device["symbol"]]
                lines.append(instance(f"sky130_fd_pr/{device['symbol']}.sym", x, y, 0,
                                      device_attributes(device, kit["template"])))
                for pin, net in device["nets"].items():
                    pin_x, pin_y = kit["pins"][pin]
                    label_count += 1
                    flip = 1 if pin_x > 0 else 0
                    lines.append(instance("devices/lab_pin.sym", x + pin_x, y + pin_y, flip,
                                          [("name", f"l{label_count}"), ("lab", net)]))
                reason = textwrap.wrap(device["reason"], REASON_WIDTH)
                if reason:
                    lines.append(text_item("\n".join(reason), x - 20, y + 45, 0.25, layer=8))
                    widest = max(widest, *map(len, reason))
                y += max(ROW_PITCH, 130 + REASON_LINE * len(reason))
            x += max(320, 60 + CHARACTER_WIDTH * widest)

    return HEADER + "".join(line + "\n" for line in lines)


def make_symbol(ports, devices):
    directions = port_directions(ports, devices)
    left = [port for port in ports if directions[port] == "in"]
    right = [port for port in ports if directions[port] != "in"]
    longest = max(len(port) for port in ports)
    half_width = 20 * -(-(40 + 8 * longest) // 20)
    height = 20 * max(len(left), len(right), 1)
    top = -height // 2 - 10
    top -= top % 10

    lines = [
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}", "S {}", "E {}",
        f"P 4 5 {-half_width} {top} {half_width} {top} {half_width} {top + height + 20} "
        f"{-half_width} {top + height + 20} {-half_width} {top} {{}}",
    ]
    rows = {port: index for side in (left, right) for index, port in enumerate(side)}
    for port in ports:
        y = top + 20 + 20 * rows[port]
        side = -1 if directions[port] == "in" else 1
        pin_x = side * (half_width + 20)
        lines.append(f"L 7 {side * half_width} {y} {pin_x} {y} {{}}")
        lines.append(f"B 5 {pin_x - 2.5} {y - 2.5} {pin_x + 2.5} {y + 2.5} "
                     f"{{name={port} dir={directions[port]}}}")
        flip = 0 if side < 0 else 1
        lines.append(f"T {{{port}}} {side * (half_width - 5)} {y - 6} 0 {flip} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-half_width} {top + height + 25} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {-half_width} {top - 25} 0 0 0.2 0.2 {{}}")

    return "v {xschem version=3.4.5 file_version=1.2}\nG {}\n" + "".join(line + "\n" for line in lines)


def source_name(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(REPO).as_posix()
    except ValueError:
        return path.as_posix()


def main():
    parser = argparse.ArgumentParser(description="Draw xschem views of the leaf netlists.")
    parser.add_argument("leaves", nargs="+", type=Path)
    parser.add_argument("--check", action="store_true",
                        help="fail if a written view differs from the generated one")
    parser.add_argument("--output", type=Path, default=REPO / "xschem")
    options = parser.parse_args()

    try:
        symbols = kit_symbols()
        views = {}
        for leaf in options.leaves:
            cell, ports, devices = parse_leaf(leaf)
            if cell != leaf.stem:
                raise LeafError(f"{leaf}: subcircuit {cell} does not match the file name")
            views[f"{cell}.sch"] = make_schematic(ports, devices, source_name(leaf), symbols)
            views[f"{cell}.sym"] = make_symbol(ports, devices)
    except (LeafError, OSError) as error:
        sys.exit(f"make_schematics: {error}")

    if options.check:
        stale = [name for name, text in views.items()
                 if not (options.output / name).is_file()
                 or (options.output / name).read_text() != text]
        for name in stale:
            print(f"make_schematics: {options.output / name} is out of date", file=sys.stderr)
        sys.exit(1 if stale else 0)

    options.output.mkdir(parents=True, exist_ok=True)
    for name, text in views.items():
        (options.output / name).write_text(text)


if __name__ == "__main__":
    main()
