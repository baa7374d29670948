import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"


def write_wrdata(path, time, *vectors):
    with open(path, "w") as handle:
        for index, instant in enumerate(time):
            fields = []
            for vector in vectors:
                fields += [instant, vector[index]]
            handle.write("".join(f" {value:.8e} " for value in fields) + "\n")


def run_script(name, folder, *options):
    return subprocess.run(
        [sys.executable, str(POST / name), *options],
        cwd=folder, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def run_deck(folder, name, deck):
    """Run a deck in ngspice and return the rows of the data file it writes."""
    (folder / f"{name}.cir").write_text(deck)
    spice = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True)
    assert spice.returncode == 0, spice.stdout + spice.stderr
    return (folder / f"{name}.dat").read_text().splitlines()
