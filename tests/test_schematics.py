import ast
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
XSCHEM = REPO / "xschem"
CASES = REPO / "tests" / "cases" / "schematics"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "sky130A" / "libs.tech" / "xschem" / "xschemrc"

# a reason's text box must come this close to its device's origin, in xschem units
REASON_DISTANCE = 300
PORT_SYMBOLS = ("devices/ipin.sym", "devices/opin.sym", "devices/iopin.sym")
JUNCTIONS = ("ad", "as", "pd", "ps")


def leaves():
    makefile = (REPO / "Makefile").read_text()
    match = re.search(r"^LEAVES\s*:=(.*)$", makefile, re.M)
    assert match, "the Makefile has no LEAVES line"
    return match.group(1).split()


# xschem file records

def read_records(path):
    assert path.is_file(), f"missing {path}"
    text = path.read_text()
    records = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return records
        tag = text[position]
        position += 1
        fields = []
        # C and T carry their symbol or text in braces ahead of the numbers
        braces_wanted = 2 if tag in "CT" else 1
        while braces_wanted:
            while text[position] in " \t":
                position += 1
            if text[position] == "{":
                start = position
                depth = 0
                while True:
                    character = text[position]
                    if character == "\\":
                        position += 2
                        continue
                    depth += {"{": 1, "}": -1}.get(character, 0)
                    position += 1
                    if depth == 0:
                        break
                fields.append(text[start + 1:position - 1])
                braces_wanted -= 1
            else:
                end = position
                while not text[end].isspace():
                    end += 1
                fields.append(text[position:end])
                position = end
        records.append((tag, fields))


def attribute(body, key):
    match = re.search(rf'(?:^|\s){key}=("(?:[^"\\]|\\.)*"|\S+)', body)
    return match.group(1).strip('"') if match else None


def instances(path):
    found = []
    for tag, fields in read_records(path):
        if tag == "C":
            symbol, x, y, rotation, flip, body = fields
            found.append({"symbol": symbol, "x": float(x), "y": float(y),
                          "name": attribute(body, "name"), "lab": attribute(body, "lab")})
    return found


def texts(path):
    found = []
    for tag, fields in read_records(path):
        if tag == "T":
            body, x, y, rotation, flip, x_size, y_size, _ = fields
            lines = body.replace("\\{", "{").replace("\\}", "}").split("\n")
            # a character is about 25 units wide and a line 60 high at size 1
            width = 25 * float(x_size) * max(len(line) for line in lines)
            height = 60 * float(y_size) * len(lines)
            left = float(x) - width if int(flip) and not int(rotation) else float(x)
            found.append({"text": body, "box": (left, float(y), left + width, float(y) + height)})
    return found


def symbol_pins(path):
    return [attribute(fields[5], "name") for tag, fields in read_records(path)
            if tag == "B" and fields[0] == "5"]


def schematic_ports(path):
    return [item["lab"] for item in instances(path) if item["symbol"] in PORT_SYMBOLS]


# netlists

def netlist(schematic, folder):
    assert schematic.is_file(), f"missing {schematic}"
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "HOME": str(home), "PDK_ROOT": str(PDK_ROOT),
                   "XSCHEM_USER_LIBRARY_PATH": str(schematic.parent)}
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
               "--tcl", "set undo_type memory; set top_is_subckt 1",
               "-o", str(folder), "-N", f"{schematic.stem}.spice", str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment,
                            stdin=subprocess.DEVNULL, timeout=120)
    output = folder / f"{schematic.stem}.spice"
    assert result.returncode == 0, f"xschem exited {result.returncode}: {result.stdout}{result.stderr}"
    assert output.is_file() and output.stat().st_size, f"xschem wrote no netlist for {schematic}"
    return output.read_text()


def spice_lines(text):
    return [line.strip() for line in re.sub(r"\n\+", " ", text).splitlines()]


def split_device(line):
    head = re.split(r"\s\w+=", " " + line, maxsplit=1)[0].split()
    parameters = dict(re.findall(r"(\w+)=('[^']*'|\"[^\"]*\"|\S+)", line[len(" ".join(head)):]))
    return head[0], head[1:-1], head[-1], {key: value.strip("'\"") for key, value in parameters.items()}


def subcircuit(text, cell):
    lines = spice_lines(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    assert len(starts) == 1, f"the netlist defines {cell} {len(starts)} times"
    ports = lines[starts[0]].split()[2:]
    devices = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, devices
        if line and not line.startswith(("*", ".")):
            devices.append(split_device(line))
    raise AssertionError(f"no .ends for {cell}")


def evaluate(expression, parameters):
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return float(parameters[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            return {ast.Add: left + right, ast.Sub: left - right,
                    ast.Mult: left * right, ast.Div: left / right}[type(node.op)]
        if isinstance(node, ast.Call) and getattr(node.func, "id", None) == "int" and len(node.args) == 1:
            return math.trunc(value(node.args[0]))
        raise ValueError(f"cannot evaluate {ast.dump(node)}")
    return value(ast.parse(expression, mode="eval"))


def project_cells(schematic, text):
    cells = {path.stem for path in schematic.parent.glob("*.sym")}
    cells |= {path.stem for path in XSCHEM.glob("*.sym")}
    cells |= set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    return {cell.lower() for cell in cells}


# checks

def check_devices(schematic, folder):
    text = netlist(schematic, folder)
    _, devices = subcircuit(text, schematic.stem)
    assert devices, f"{schematic.name} netlists no device"
    subcircuits = project_cells(schematic, text)
    problems = []
    for name, nets, model, parameters in devices:
        if model.lower() in subcircuits:
            if "m" in parameters:
                problems.append(f"{name}: m={parameters['m']} on the project subcircuit {model}")
            continue
        if not model.startswith("sky130_fd_pr__"):
            problems.append(f"{name}: {model} is not a model of the kit")
            continue
        if re.match(r"sky130_fd_pr__[np]fet", model):
            for key in JUNCTIONS:
                if key not in parameters:
                    problems.append(f"{name}: no {key}")
                elif not evaluate(parameters[key], parameters) > 0:
                    problems.append(f"{name}: {key}={parameters[key]} is not above zero")
    if problems:
        raise AssertionError("; ".join(problems))


def name_range(first, last):
    # r2 to r25 counts the number on, c1b to c1l the last letter
    numbered = [re.fullmatch(r"(.*?)(\d+)", name) for name in (first, last)]
    if all(numbered) and numbered[0].group(1) == numbered[1].group(1):
        prefix = numbered[0].group(1)
        return {f"{prefix}{number}" for number in range(int(numbered[0].group(2)), int(numbered[1].group(2)) + 1)}
    if first[:-1] == last[:-1]:
        return {first[:-1] + chr(code) for code in range(ord(first[-1]), ord(last[-1]) + 1)}
    return set()


def group_names(text, names):
    # a group text opens with its units, as in "c1b to c1l: units"
    match = re.match(r"\s*([\w\s,]+?):", text)
    if not match:
        return set()
    words = re.split(r"\s*,\s*|\s+and\s+|\s+", match.group(1).strip().lower())
    if not all(word in names or word == "to" for word in words):
        return set()
    named = set()
    index = 0
    while index < len(words):
        if index + 2 < len(words) and words[index + 1] == "to":
            named |= name_range(words[index], words[index + 2])
            index += 3
            continue
        if words[index] in names:
            named.add(words[index])
        index += 1
    return named


def distance(item, box):
    left, top, right, bottom = box
    dx = max(left - item["x"], 0, item["x"] - right)
    dy = max(top - item["y"], 0, item["y"] - bottom)
    return math.hypot(dx, dy)


def check_reasons(schematic):
    devices = [item for item in instances(schematic) if not item["symbol"].startswith("devices/")]
    assert devices, f"{schematic.name} places no device"
    notes = texts(schematic)
    names = {item["name"].lower() for item in devices}
    grouped = set().union(*(group_names(note["text"], names) for note in notes))
    lonely = [item["name"] for item in devices if item["name"].lower() not in grouped
              and min((distance(item, note["box"]) for note in notes), default=math.inf) > REASON_DISTANCE]
    if lonely:
        raise AssertionError(f"no reason within {REASON_DISTANCE} of {', '.join(lonely)}")


def instantiations(cell, decks):
    found = []
    for deck in decks:
        for line in spice_lines(deck.read_text()):
            if re.match(r"x\S*\s", line, re.I):
                name, nets, model, _ = split_device(line)
                if model.lower() == cell.lower():
                    found.append((deck.name, name, nets))
    return found


def check_ports(schematic, decks, folder):
    symbol = schematic.with_suffix(".sym")
    pins = symbol_pins(symbol)
    ports = schematic_ports(schematic)
    assert len(set(pins)) == len(pins), f"{symbol.name} repeats a pin: {pins}"
    assert len(set(ports)) == len(ports), f"{schematic.name} repeats a port pin: {ports}"
    assert set(ports) == set(pins), \
        f"port pins of {schematic.name} {sorted(ports)} differ from the pins of {symbol.name} {sorted(pins)}"

    netlisted, _ = subcircuit(netlist(schematic, folder), schematic.stem)
    assert netlisted == pins, f"xschem writes {schematic.stem} with ports {netlisted}, {symbol.name} has {pins}"

    # a net that carries a port's name must sit at that port
    calls = instantiations(schematic.stem, decks)
    assert calls, f"no deck among {[deck.name for deck in decks]} instantiates {schematic.stem}"
    by_name = {pin.lower(): index for index, pin in enumerate(pins)}
    for deck, name, nets in calls:
        assert len(nets) == len(pins), f"{deck}: {name} connects {len(nets)} nets to {len(pins)} ports"
        for index, net in enumerate(nets):
            if net.lower() in by_name:
                assert by_name[net.lower()] == index, \
                    f"{deck}: {name} connects {net} to port {pins[index]}, not to port {net}"


def check_not_generated(folder):
    files = sorted(path for path in folder.iterdir() if path.is_file())
    assert files, f"{folder} holds no file"
    marked = [path.name for path in files if re.search(r"\bgenerated\b", path.read_text(errors="replace"), re.I)]
    if marked:
        raise AssertionError(f"{', '.join(marked)} say that they are generated")


# the leaves

@pytest.fixture(scope="session")
def scratch(tmp_path_factory):
    return tmp_path_factory.mktemp("schematics")


def test_leaves_are_the_schematics():
    assert sorted(leaves()) == sorted(path.stem for path in XSCHEM.glob("*.sch"))
    for cell in leaves():
        assert (XSCHEM / f"{cell}.sym").is_file(), f"no xschem/{cell}.sym"


@pytest.mark.parametrize("cell", leaves())
def test_devices_carry_the_kit_models_and_junctions(cell, scratch):
    check_devices(XSCHEM / f"{cell}.sch", scratch / cell)


@pytest.mark.parametrize("cell", leaves())
def test_every_device_has_its_reason(cell):
    check_reasons(XSCHEM / f"{cell}.sch")


@pytest.mark.parametrize("cell", leaves())
def test_ports_agree(cell, scratch):
    check_ports(XSCHEM / f"{cell}.sch", sorted((REPO / "spice").glob("*.spice")), scratch / f"{cell}_ports")


def test_no_schematic_says_it_is_generated():
    check_not_generated(XSCHEM)


# the cases, one fault each

def case(name):
    return CASES / name / "case_cell.sch"


def test_good_case_passes_every_check(tmp_path):
    check_devices(case("good"), tmp_path / "devices")
    check_reasons(case("good"))
    check_ports(case("good"), [CASES / "good" / "top.spice"], tmp_path / "ports")
    check_not_generated(CASES / "good")


@pytest.mark.parametrize("order", ["far text first", "far text last"])
def test_reason_is_the_nearest_text(order, tmp_path):
    # the title lies beyond the limit, so a check that took one text in file order would fail one way
    records = case("good").read_text().split("\n")
    notes = [line for line in records if line.startswith("T {")]
    title = next(line for line in notes if line.startswith("T {case_cell:"))
    rest = [line for line in records if line not in notes]
    reasons = [line for line in notes if line != title]
    ordered = [title, *reasons] if order == "far text first" else [*reasons, title]
    schematic = tmp_path / "case_cell.sch"
    schematic.write_text("\n".join(rest[:6] + ordered + rest[6:]))
    check_reasons(schematic)


def test_reason_moved_away_fails():
    with pytest.raises(AssertionError, match=r"no reason within 300 of MN1$"):
        check_reasons(case("reason_moved"))


@pytest.mark.parametrize("name", ["port_swapped_sym", "port_swapped_instance"])
def test_swapped_port_order_fails(name, tmp_path):
    with pytest.raises(AssertionError, match=r"connects [AB] to port [AB], not to port [AB]"):
        check_ports(case(name), [CASES / name / "top.spice"], tmp_path)


@pytest.mark.parametrize("name", ["pin_missing", "pin_extra"])
def test_port_pins_differ_from_symbol_fails(name, tmp_path):
    with pytest.raises(AssertionError, match="differ from the pins of case_cell.sym"):
        check_ports(case(name), [CASES / name / "top.spice"], tmp_path)


def test_port_check_without_instantiation_fails(tmp_path):
    deck = tmp_path / "empty.spice"
    deck.write_text("* instantiates nothing\n")
    with pytest.raises(AssertionError, match="instantiates case_cell"):
        check_ports(case("good"), [deck], tmp_path)


def test_missing_symbol_fails(tmp_path):
    with pytest.raises(AssertionError, match=r"missing .*missing_sym/case_cell\.sym"):
        check_ports(case("missing_sym"), [CASES / "good" / "top.spice"], tmp_path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        check_reasons(CASES / "good" / "no_such_cell.sch")
    with pytest.raises(AssertionError, match="missing"):
        check_devices(CASES / "good" / "no_such_cell.sch", tmp_path)


def test_zero_junction_area_fails(tmp_path):
    with pytest.raises(AssertionError, match=r"^XMN1: ad=0 is not above zero$"):
        check_devices(case("junction_zero"), tmp_path)


def test_ideal_device_fails(tmp_path):
    with pytest.raises(AssertionError, match=r"^R1: 10k is not a model of the kit$"):
        check_devices(case("ideal_device"), tmp_path)


def test_m_on_project_subcircuit_fails(tmp_path):
    with pytest.raises(AssertionError, match=r"^x1: m=2 on the project subcircuit case_child$"):
        check_devices(case("m_on_subcircuit"), tmp_path)


def test_generated_mark_fails():
    with pytest.raises(AssertionError, match="case_cell.sch say that they are generated"):
        check_not_generated(CASES / "generated")


@pytest.mark.parametrize("text, expected", [
    ("c1b to c1l: units equal to c1a", {"c1b", "c1c", "c1d", "c1e", "c1f", "c1g", "c1h", "c1i", "c1j", "c1k", "c1l"}),
    ("c1l to c1b: units", set()),
    ("R2 to R25:\nthe same unit", {f"r{number}" for number in range(2, 26)}),
    ("mn1, mn2 and mn3: one reason", {"mn1", "mn2", "mn3"}),
    ("matches mn1", set()),
    ("mn1 of the core: a title", set()),
])
def test_group_text_names(text, expected):
    names = {"c1a", "c1b", "c1l", "mn1", "mn2", "mn3", "r2", "r25"}
    assert group_names(text, names) == expected


@pytest.mark.parametrize("expression, value", [
    ("int((nf+1)/2) * W/nf * 0.29", 0.58),
    ("2*int((nf+2)/2) * (W/nf + 0.29)", 4.58),
    ("0", 0),
])
def test_junction_expressions(expression, value):
    assert evaluate(expression, {"W": "2", "nf": "1"}) == pytest.approx(value)
