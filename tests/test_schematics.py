import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "xschem" / "make_schematics.py"
SAMPLE = REPO / "tests" / "cases" / "leaf_sample.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_XSCHEM = PDK_ROOT / "sky130A" / "libs.tech" / "xschem"
KIT_LIB = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
LEAVES = sorted((REPO / "leaves").glob("*.spice"))

PIN_COUNTS = {
    "sky130_fd_pr__nfet_01v8": 4,
    "sky130_fd_pr__nfet_01v8_lvt": 4,
    "sky130_fd_pr__pfet_01v8": 4,
    "sky130_fd_pr__pfet_01v8_lvt": 4,
    "sky130_fd_pr__res_xhigh_po": 3,
    "sky130_fd_pr__res_xhigh_po_0p69": 3,
    "sky130_fd_pr__res_xhigh_po_1p41": 3,
    "sky130_fd_pr__cap_mim_m3_1": 2,
}
JUNCTION_PARAMETERS = ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")


def generate(output, *leaves, check=False):
    options = ["--check"] if check else []
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--output", str(output), *options, *map(str, leaves)],
        capture_output=True, text=True, env={**os.environ, "PDK_ROOT": str(PDK_ROOT)})


def xschem(folder, schematic, netlist, library=None, top_is_subckt=True):
    # xschem may exit 1 without a netlist when HOME has no .xschem folder
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "HOME": str(home), "PDK_ROOT": str(PDK_ROOT)}
    if library:
        environment["XSCHEM_USER_LIBRARY_PATH"] = str(library)
    settings = "set undo_type memory"
    if top_is_subckt:
        settings += "; set top_is_subckt 1"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(KIT_XSCHEM / "xschemrc"),
               "--tcl", settings, "-o", str(folder), "-N", netlist, str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment,
                            stdin=subprocess.DEVNULL, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / netlist).read_text()


def read_subckt(text, cell):
    text = re.sub(r"\n\+", " ", text)
    lines = [line.split(";")[0].strip() for line in text.splitlines()]
    start = next(index for index, line in enumerate(lines)
                 if line.lower().startswith(f".subckt {cell.lower()} "))
    ports = lines[start].split()[2:]
    devices = {}
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return ports, devices
        if not line or line.startswith("*"):
            continue
        words = line.split()
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        position = words.index(model)
        assert position == PIN_COUNTS[model] + 1, line
        parameters = dict(re.findall(r"(\w+)=('[^']*'|\S+)", line.split(model, 1)[1]))
        devices[words[0]] = {"model": model, "nets": words[1:position], "parameters": parameters}
    raise AssertionError(f"no .ends for {cell}")


def assert_equivalent(leaf, netlist, cell):
    leaf_ports, leaf_devices = read_subckt(leaf, cell)
    ports, devices = read_subckt(netlist, cell)
    assert ports == leaf_ports
    assert sorted(devices) == sorted(leaf_devices)

    renamed = {}
    for name, expected in leaf_devices.items():
        found = devices[name]
        assert found["model"] == expected["model"], name
        for key in ("W", "L", "nf"):
            default = "1" if key == "nf" and "fet" in expected["model"] else None
            wanted = expected["parameters"].get(key, default)
            if wanted is not None:
                assert float(found["parameters"][key]) == float(wanted), (name, key)
        assert found["parameters"].get("m", "1") == "1", name
        if "fet" in expected["model"]:
            for key in JUNCTION_PARAMETERS:
                assert key in found["parameters"], (name, key)

        # internal nets may be renamed, but only one to one
        for old, new in zip(expected["nets"], found["nets"]):
            if old in leaf_ports or new in leaf_ports:
                assert old == new, (name, old, new)
            else:
                assert renamed.setdefault(old, new) == new, (name, old, new)
    assert len(set(renamed.values())) == len(renamed)


def cases():
    return [pytest.param(path, id=path.stem) for path in [SAMPLE, *LEAVES]]


def test_leaves_exist():
    assert LEAVES, "leaves/ holds no .spice file, so only tests/cases/leaf_sample.spice was checked"


def test_committed_views_are_current():
    assert LEAVES, "leaves/ holds no .spice file to check against xschem/"
    result = subprocess.run([sys.executable, str(SCRIPT), "--check", *map(str, LEAVES)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("leaf", cases())
def test_netlist_matches_leaf(leaf, tmp_path):
    result = generate(tmp_path, leaf)
    assert result.returncode == 0, result.stderr
    netlist = xschem(tmp_path, tmp_path / f"{leaf.stem}.sch", f"{leaf.stem}.spice")
    assert_equivalent(leaf.read_text(), netlist, leaf.stem)


@pytest.mark.parametrize("leaf", cases())
def test_symbol_pin_order(leaf, tmp_path):
    views = tmp_path / "views"
    assert generate(views, leaf).returncode == 0
    ports, _ = read_subckt(leaf.read_text(), leaf.stem)

    # the wrapper names the symbol without a path, so xschem must find it on the library path
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{leaf.stem}.sym}} 0 0 0 0 {{name=x1}}"]
    symbol = (views / f"{leaf.stem}.sym").read_text()
    boxes = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", symbol, re.M)
    assert [box[4] for box in boxes] == ports
    for index, (left, top, right, bottom, port) in enumerate(boxes):
        x = (float(left) + float(right)) / 2
        y = (float(top) + float(bottom)) / 2
        lines.append(f"C {{devices/iopin.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab=top_{port}}}")
    (tmp_path / "wrapper.sch").write_text("\n".join(lines) + "\n")

    netlist = xschem(tmp_path, tmp_path / "wrapper.sch", "wrapper.spice",
                     library=views, top_is_subckt=False)
    call = next(line.split() for line in netlist.splitlines() if line.startswith("x1 "))
    assert call == ["x1", *[f"top_{port}" for port in ports], leaf.stem]
    assert read_subckt(netlist, leaf.stem)[0] == ports


@pytest.mark.parametrize("leaf", cases())
def test_ngspice_operating_point(leaf, tmp_path):
    assert generate(tmp_path, leaf).returncode == 0
    netlist = tmp_path / f"{leaf.stem}.spice"
    xschem(tmp_path, tmp_path / f"{leaf.stem}.sch", netlist.name)
    ports, _ = read_subckt(netlist.read_text(), leaf.stem)

    # supplies by name, every other port through 1 Mohm to mid-rail
    sources = ["VMID mid 0 0.9"]
    for port in ports:
        if re.match(r"(VDD|VCC|AVDD)", port, re.I):
            sources.append(f"V_{port} {port} 0 1.8")
        elif re.match(r"(VSS|GND|AVSS)", port, re.I):
            sources.append(f"V_{port} {port} 0 0")
        else:
            sources.append(f"R_{port} {port} mid 1e6")
    deck = [
        f"{leaf.stem} operating point",
        f".lib {KIT_LIB} tt",
        f".include {netlist}",
        *sources,
        f"Xdut {' '.join(ports)} {leaf.stem}",
        ".control",
        "set num_threads=1",
        "op",
        f"print v({ports[0]})",
        ".endc",
        ".end",
    ]
    (tmp_path / "deck.spice").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*error|fatal|singular|not found|unknown", log, re.I | re.M), log
    assert re.search(rf"^v\({ports[0]}\) = ", log, re.I | re.M), log


GOOD_LINE = "XMN1 a INP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ; sizing note"
BAD_LINE = "XMN2 b INP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1"


@pytest.mark.parametrize("line, message", [
    pytest.param(BAD_LINE.replace("nfet_01v8", "nfet_01v8_hvt"), "unknown model", id="unknown model"),
    pytest.param(BAD_LINE.replace(" b ", " "), "needs 4 pins", id="missing pin"),
    pytest.param(BAD_LINE.replace(" b ", " b c "), "needs 4 pins", id="extra pin"),
    pytest.param(BAD_LINE + " mult=2", "unknown parameter", id="unknown parameter"),
    pytest.param(BAD_LINE.replace("W=2 ", ""), "missing W", id="missing width"),
    pytest.param(BAD_LINE.replace("L=1", "L=1 nf=1.5"), "integer", id="fractional fingers"),
    pytest.param(BAD_LINE.replace("XMN2", "XMN1"), "repeated device", id="repeated device"),
    pytest.param("XR1 b VSS VSS sky130_fd_pr__res_xhigh_po W=1 L=4 nf=2", "unknown parameter",
                 id="resistor fingers"),
    pytest.param("MN2 b INP VSS VSS nfet W=2 L=1", "only X device lines", id="bare mosfet"),
    pytest.param("R1 b VSS 10k", "only X device lines", id="bare resistor"),
    pytest.param("+ W=2", "only X device lines", id="continuation"),
    pytest.param(".param unit=2", "only X device lines", id="parameter card"),
])
def test_garbled_line_is_rejected(line, message, tmp_path):
    leaf = tmp_path / "garbled.spice"
    leaf.write_text(f".subckt garbled INP VSS\n{GOOD_LINE}\n{line}\n.ends\n")
    result = generate(tmp_path / "views", leaf)
    assert result.returncode != 0
    assert "garbled.spice:3:" in result.stderr and message in result.stderr, result.stderr
    assert not (tmp_path / "views").exists()


def test_good_leaf_is_accepted(tmp_path):
    leaf = tmp_path / "good.spice"
    leaf.write_text(f".subckt good INP VSS\n{GOOD_LINE}\n.ends\n")
    result = generate(tmp_path, leaf)
    assert result.returncode == 0, result.stderr


def test_output_is_deterministic_and_checked(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    assert generate(first, SAMPLE).returncode == 0
    assert generate(second, SAMPLE).returncode == 0
    for view in ("leaf_sample.sch", "leaf_sample.sym"):
        assert (first / view).read_text() == (second / view).read_text()
    assert generate(first, SAMPLE, check=True).returncode == 0

    schematic = first / "leaf_sample.sch"
    schematic.write_text(schematic.read_text().replace("W=20", "W=21", 1))
    result = generate(first, SAMPLE, check=True)
    assert result.returncode == 1
    assert "leaf_sample.sch" in result.stderr


def test_schematic_header(tmp_path):
    assert generate(tmp_path, SAMPLE).returncode == 0
    schematic = (tmp_path / "leaf_sample.sch").read_text()
    first_text = next(line for line in schematic.splitlines() if line.startswith("T {"))
    assert "generated by xschem/make_schematics.py from tests/cases/leaf_sample.spice" in first_text.lower()
    assert "not" in first_text.lower() and "by hand" in first_text.lower()
