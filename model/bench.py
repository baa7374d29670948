import argparse
import concurrent.futures
import csv
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import ecg as ecg_source
from model import ingmir_model as model

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "core": ["benches/rig.sp", "benches/steady.sp", "benches/opguard.sp", "benches/electrodes.sp",
             "benches/model_core.sp"],
    "a3": ["spice/ingmir.spice", "build/xschem/ingmir_r2_segment.spice", "build/xschem/ingmir_tgate.spice",
           "benches/rig.sp", "benches/steady.sp", "benches/opguard.sp", "benches/electrodes.sp",
           "benches/model_a3.sp"],
    "noise": ["spice/ingmir.spice", "benches/rig.sp", "benches/steady.sp", "benches/opguard.sp",
              "benches/model_noise.sp"],
    "sample": ["spice/ingmir.spice", "benches/rig.sp", "benches/steady.sp", "benches/opguard.sp",
               "benches/electrodes.sp", "benches/model_sample.sp"],
}
NOMINAL = ("core", "a3", "noise")
CMRR_LIMIT_DB = 76.0
# an extracted block is one flat subcircuit with renumbered devices, so noise is grouped by block
NOISE_GROUPS = (
    ("core", re.compile(r"\.xcore\.")),
    ("a3", re.compile(r"\.xa3\.")),
    ("bias", re.compile(r"\.xbias\.")),
)
COMPONENTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small"
                   r"|no such command|Unable to open input file")
VALUE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def deck_text(name, header, netlist):
    lines = [f"* ingmir model bench: {name}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / path}"' for path in DECKS[name]]
    return "\n".join(lines + [".end", ""])


def run_deck(name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(name, header, netlist))
    # ngspice's notes go to stderr unbuffered and would split the printed lines, so they have a file of their own
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=notes)
    text = (folder / f"{name}.log").read_text(errors="replace")
    noted = (folder / f"{name}.err").read_text(errors="replace")
    errors = [line.strip() for line in (text + noted).splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name} deck failed (exit {result.returncode}): {'; '.join(errors[:3]) or 'see its log'}")
    return text


def parse_values(text):
    """name = number or name = real,imaginary lines of a log, as complex numbers"""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        parts = match.group(2).split(",")
        try:
            numbers = [float(part) for part in parts]
        except ValueError:
            continue
        if len(numbers) not in (1, 2):
            continue
        values[match.group(1)] = complex(numbers[0], numbers[1] if len(numbers) == 2 else 0.0)
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    for name in names:
        if not (math.isfinite(values[name].real) and math.isfinite(values[name].imag)):
            raise BenchError(f"{name} is not a finite number")
    return [values[name] for name in names]


def settled(values, *names):
    for name in names:
        if name not in values or values[name].real != 1:
            raise BenchError(f"operating point off the guard ({name})")


def parse_raw(text):
    """an ngspice ascii raw file with one plot of real vectors: name to array"""
    lines = text.splitlines()
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"raw file without its header ({error})") from None
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise BenchError(f"raw file holds {len(numbers)} numbers, not {points * (count + 1)}")
    table = np.array([float(number.split(",")[0]) for number in numbers]).reshape(points, count + 1)
    return {name: table[:, k + 1] for k, name in enumerate(names)}


def flicker_name(name, vectors):
    for suffix in (".1overf", "_1overf"):
        if name + suffix in vectors:
            return name + suffix
    return None


def is_component(name, vectors):
    base, dot, last = name.rpartition(".")
    if dot and last in COMPONENTS and base in vectors:
        return True
    base, underscore, last = name.rpartition("_")
    return bool(underscore) and last in ("1overf", "thermal") and base in vectors


def noise_blocks(vectors, band=model.NOISE_BAND):
    """each block's input-referred white and flicker densities from every device's output density"""
    try:
        frequency = vectors["frequency"]
        gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
        total = vectors["onoise_spectrum"] ** 2
    except KeyError as error:
        raise BenchError(f"noise raw file lacks {error}") from None
    devices = [name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"
               and not is_component(name, vectors)]
    if not devices:
        raise BenchError("noise raw file holds no device contributions")
    blocks = {}
    for name in devices:
        group = next((label for label, pattern in NOISE_GROUPS if pattern.search(name)), "bench")
        white, flicker = blocks.setdefault(group, [np.zeros_like(frequency), np.zeros_like(frequency)])
        power = vectors[name] ** 2
        part = vectors[flicker_name(name, vectors)] ** 2 if flicker_name(name, vectors) else 0 * power
        white += power - part
        flicker += part
    summed = sum(white + flicker for white, flicker in blocks.values())
    if np.max(np.abs(summed / total - 1)) > 1e-3:
        raise BenchError("device noise contributions do not add up to the output noise")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    return {group: model.fit_noise(frequency[inside], np.maximum(white[inside], 0) / gain[inside] ** 2,
                                   flicker[inside] / gain[inside] ** 2)
            for group, (white, flicker) in blocks.items()}


def parameters(core, a3, noise, temperature):
    """the model's parameters from the block benches' printed values"""
    settled(core, "settled")
    settled(a3, "settled_code00", "settled_code10")
    r1, = (value.real for value in need(core, "resistor_r1"))
    r2, = (value.real for value in need(a3, "resistor_r2_40db"))
    out1, out2, copy1, copy2 = need(core, "differential_out1", "differential_out2",
                                    "differential_copy1", "differential_copy2")
    current = (out1 - out2) / r1
    buffer1 = model.Loop.from_points(*need(core, "loop_a1_low", "loop_a1_mid"), need(core, "loop_frequency_mid")[0].real)
    buffer2 = model.Loop.from_points(*need(core, "loop_a2_low", "loop_a2_mid"), need(core, "loop_frequency_mid")[0].real)
    middle = need(core, "loop_frequency_mid")[0].real
    common1 = model.Loop.from_points(*need(core, "common_a1_low", "common_a1_mid"), middle)
    common2 = model.Loop.from_points(*need(core, "common_a2_low", "common_a2_mid"), middle)
    a3_loop = model.Loop.from_points(*need(a3, "a3_loop_low", "a3_loop_mid"), need(a3, "a3_frequency_mid")[0].real)
    per_x, per_mirror = need(a3, "code00_out_per_x", "code00_out_per_mirror")
    p = model.Parameters(temperature=temperature, r1=r1, r2=r2, copy1=(copy1 / current).real,
                         copy2=(-copy2 / current).real, turn_round=(-per_mirror / per_x).real,
                         buffer1=buffer1, buffer2=buffer2, a3=a3_loop, common1=common1, common2=common2)

    common_mode(p, core)
    p.noise = noise
    return p


def figures(p, a3):
    amplifier_out, amplifier_source, per_x = need(a3, "amplifier_out", "amplifier_source", "code10_out_per_x")
    transistor_gain = abs(amplifier_out / amplifier_source)
    model_gain = abs(model.gain(p))
    result = {
        "gain_error_db": abs(20 * math.log10(model_gain / transistor_gain)),
        "model_gain_db": 20 * math.log10(model_gain),
        "transistor_gain_db": 20 * math.log10(transistor_gain),
        "model_noise_uv": model.noise_uv(p),
        "copy1_ratio": p.copy1,
        "copy2_ratio": p.copy2,
        "turn_round_ratio": p.turn_round,
        "buffer1_dc_gain_db": 20 * math.log10(p.buffer1.dc_gain),
        "buffer2_dc_gain_db": 20 * math.log10(p.buffer2.dc_gain),
        "buffer1_gbw_hz": p.buffer1.bandwidth,
        "buffer2_gbw_hz": p.buffer2.bandwidth,
        "buffer1_common_dc_gain_db": 20 * math.log10(p.common1.dc_gain),
        "buffer2_common_dc_gain_db": 20 * math.log10(p.common2.dc_gain),
        "a3_loop_50hz_db": 20 * math.log10(abs(p.a3(50.0))),
        "transimpedance_error_pct": 100 * (abs(model.transimpedance(p)) / abs(per_x) - 1),
        "r1_kohm": p.r1 / 1e3,
        "r2_40db_kohm": p.r2 / 1e3,
        "cin_inp_pf": abs(p.admittance_inp) / (2 * math.pi * 50) * 1e12,
        "cin_inn_pf": abs(p.admittance_inn) / (2 * math.pi * 50) * 1e12,
    }
    return result


def a3_transimpedances(out, copy1, copy2, injected_out, injected_copy1, injected_copy2, injection):
    """OUT per ampere into X and into the mirror input, from two runs with both currents read

    OUT = into_x * (current into X) + into_mirror * (current into the mirror input), first with the
    differential input alone, then with a known current added at the mirror input.
    """
    matrix = np.array([[copy2, copy1], [injected_copy2, injected_copy1 + injection]], dtype=complex)
    if not abs(np.linalg.det(matrix)) > 1e-6 * abs(copy1) * abs(injection):
        raise BenchError("the injection run does not separate A3's two inputs")
    into_x, into_mirror = np.linalg.solve(matrix, np.array([out, injected_out], dtype=complex))
    return complex(into_x), complex(into_mirror)


def sample_parameters(values, noise, temperature):
    """the model's parameters that vary with a mismatch sample, read on the whole amplifier"""
    settled(values, "settled")
    # R1 is read on a kit copy with a mismatch draw of its own, which both copy ratios carry; it
    # cancels in the common-mode error, where R1 divides the buffers' difference and the gain alike
    r1, = (value.real for value in need(values, "resistor_r1"))
    out1, out2, copy1, copy2 = need(values, "differential_out1", "differential_out2",
                                    "differential_copy1", "differential_copy2")
    current = (out1 - out2) / r1
    middle = need(values, "loop_frequency_mid")[0].real
    buffer1 = model.Loop.from_points(*need(values, "loop_a1_low", "loop_a1_mid"), middle)
    buffer2 = model.Loop.from_points(*need(values, "loop_a2_low", "loop_a2_mid"), middle)
    common1 = model.Loop.from_points(*need(values, "common_a1_low", "common_a1_mid"), middle)
    common2 = model.Loop.from_points(*need(values, "common_a2_low", "common_a2_mid"), middle)
    into_x, into_mirror = a3_transimpedances(
        need(values, "amplifier_out")[0], copy1, copy2,
        *need(values, "injection_out", "injection_copy1", "injection_copy2"),
        need(values, "injection_current")[0].real)

    # R2 is taken as A3's transimpedance from X, which its loop gain keeps within 0.1 %; it only
    # refers R2's own noise to the input. A3's loop is not read on a sample.
    p = model.Parameters(temperature=temperature, r1=r1, r2=abs(into_x), copy1=(copy1 / current).real,
                         copy2=(-copy2 / current).real, turn_round=(-into_mirror / into_x).real,
                         buffer1=buffer1, buffer2=buffer2, a3=None, common1=common1, common2=common2)
    common_mode(p, values)
    p.noise = noise
    return p, into_x


def common_mode(p, values):
    """pin admittances, and what the buffers and copies do in common mode beyond their gains"""
    c_out1, c_out2, c_inp, c_inn, i_inp, i_inn, c_copy1, c_copy2 = need(
        values, "common_out1", "common_out2", "common_inp", "common_inn", "common_current_inp",
        "common_current_inn", "common_copy1", "common_copy2")
    p.admittance_inp = i_inp / c_inp
    p.admittance_inn = i_inn / c_inn
    b1 = model.follower(p.common1(50.0))
    b2 = model.follower(p.common2(50.0))
    differential = (model.follower(p.buffer1(50.0)) + model.follower(p.buffer2(50.0))) / 2
    p.buffer_rejection = ((c_out1 - c_out2) - (b1 * c_inp - b2 * c_inn)) / differential
    cm_current = (c_out1 - c_out2) / p.r1
    excess = (c_copy2 + p.copy2 * cm_current) - p.turn_round * (c_copy1 - p.copy1 * cm_current)
    p.copy_rejection = -excess / model.transconductance(p)


def sample_figures(p, values, disturbance):
    """the model's common-mode error on one sample against the transistors' in the same run"""
    out, source, common_out = need(values, "amplifier_out", "amplifier_source", "amplifier_common_out")
    transistor_error = common_out / (out / source)
    model_error = model.common_mode_error(p)
    if transistor_error == 0 or model_error == 0:
        raise BenchError("a common-mode error of exactly zero")
    result = {
        "model_cmrr_db": -20 * math.log10(abs(model_error)),
        "transistor_cmrr_db": -20 * math.log10(abs(transistor_error)),
        "cmrr_error_fraction": model.agreement(model_error, transistor_error, CMRR_LIMIT_DB),
        "copy1_ratio": p.copy1,
        "copy2_ratio": p.copy2,
        "turn_round_ratio": p.turn_round,
        "buffer1_dc_gain_db": 20 * math.log10(p.buffer1.dc_gain),
        "buffer2_dc_gain_db": 20 * math.log10(p.buffer2.dc_gain),
        "buffer1_common_dc_gain_db": 20 * math.log10(p.common1.dc_gain),
        "buffer2_common_dc_gain_db": 20 * math.log10(p.common2.dc_gain),
        "sample_noise_uv": model.noise_uv(p),
        "ecg_residue_nv": 1e3 * disturbance["residue_uv"],
        "ecg_snr_db": disturbance["snr_db"],
    }
    for term, value in model.common_mode_errors(p).items():
        result[f"cmrr_{term}_db"] = math.inf if value == 0 else -20 * math.log10(abs(value))
    return result


def write_record(folder, record):
    with open(folder / "ecg.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "ecg_v", "output_referred_v", "residue_v"])
        for row in zip(record["time"], record["ecg"], record["output"], record["residue"]):
            writer.writerow([f"{row[0]:.4f}"] + [f"{value:.6e}" for value in row[1:]])


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if "SIGNOFF_SEED" not in os.environ:
        missing.append("SIGNOFF_SEED")
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    seed = os.environ["SIGNOFF_SEED"].strip()
    if seed and not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED is {seed!r}, neither empty nor a sample number")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]), seed)


def run_decks(names, folder, header, netlist):
    """each deck's log, with the failures of those that failed"""
    with concurrent.futures.ThreadPoolExecutor(len(names)) as pool:
        runs = {name: pool.submit(run_deck, name, folder, header, netlist) for name in names}
    logs, failures = {}, []
    for name, run in runs.items():
        try:
            logs[name] = run.result()
        except BenchError as error:
            failures.append(str(error))
            log = folder / f"{name}.log"
            logs[name] = log.read_text(errors="replace") if log.exists() else ""
    return logs, failures


def read_noise(folder, name):
    raw = folder / name
    if not raw.exists():
        raise BenchError(f"no noise raw file {name}")
    return noise_blocks(parse_raw(raw.read_text()))


def partial_figures(core, a3):
    """the ratios that a run still reads when a later step fails, for the log"""
    found = {}
    try:
        settled(core, "settled")
        r1, out1, out2, copy1, copy2 = need(core, "resistor_r1", "differential_out1", "differential_out2",
                                            "differential_copy1", "differential_copy2")
        current = (out1 - out2) / r1.real
        found["copy1_ratio"] = (copy1 / current).real
        found["copy2_ratio"] = (-copy2 / current).real
    except BenchError:
        pass
    try:
        settled(a3, "settled_code00")
        per_x, per_mirror = need(a3, "code00_out_per_x", "code00_out_per_mirror")
        found["turn_round_ratio"] = (-per_mirror / per_x).real
    except BenchError:
        pass
    return found


def nominal(folder, header, netlist, temperature):
    """every deck on the circuit without mismatch: the gain against the transistors, the noise"""
    logs, failures = run_decks(NOMINAL, folder, header, netlist)
    core, a3, noise = (parse_values(logs[name]) for name in NOMINAL)
    try:
        if failures:
            raise BenchError("; ".join(failures))
        settled(noise, "settled")
        p = parameters(core, a3, read_noise(folder, "model_noise.raw"), temperature)
        time, trace = ecg_source.synthesise()
        record = model.record(p, trace, 1 / (time[1] - time[0]))
        result = figures(p, a3)
        write_record(folder, record)
        (folder / "parameters.json").write_text(json.dumps(
            {"figures": result, "noise": {name: vars(block) for name, block in p.noise.items()}}, indent=1))
    except (BenchError, ValueError):
        for name, value in partial_figures(core, a3).items():
            print(f"read before the failure: {name} {value:.6g}", file=sys.stderr)
        raise
    return result


def sample(folder, header, netlist, temperature):
    """the short deck on one mismatch sample: the common-mode error against the transistors'"""
    logs, failures = run_decks(["sample"], folder, header, netlist)
    if failures:
        raise BenchError("; ".join(failures))
    values = parse_values(logs["sample"])

    # the electrode leads are the bench's, so their noise stays out of the model's blocks
    blocks = read_noise(folder, "model_sample_noise.raw")
    blocks.pop("bench", None)
    p, into_x = sample_parameters(values, blocks, temperature)
    time, trace = ecg_source.synthesise()
    result = sample_figures(p, values, model.disturbance(p, trace, 1 / (time[1] - time[0])))
    result["a3_transimpedance_kohm"] = abs(into_x) / 1e3
    (folder / "parameters.json").write_text(json.dumps(
        {"figures": result, "noise": {name: vars(block) for name, block in p.noise.items()}}, indent=1))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="ingmir model against the transistors at one corner")
    parser.parse_args(argv)
    try:
        header, netlist, folder, temperature, seed = environment()
        folder.mkdir(parents=True, exist_ok=True)
        result = (sample if seed else nominal)(folder, header, netlist, temperature)
    except (BenchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
