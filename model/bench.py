"""Runs the model's block decks at one corner and sample, and prints the model's figures.

    python3 model/bench.py model       model.* figures, for the row model_threshold
    python3 model/bench.py agreement   agreement.* figures, for the row model_agreement
    python3 model/bench.py agreement C the same staircase at code C, outside CI

Both are signoff command benches: they read SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_SEED,
SIGNOFF_VDD and SIGNOFF_TEMP, and exit non-zero when a simulation or a reading fails.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
NETWORK = ROOT / "benches" / "network.inc"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CODE_NAMES = [str(code) for code in channel.CODES]

# Staircase of standard triangles around the model's threshold for one code, each detect window ending 5 ms before
# the next triangle. It spans the row's 10% either side; a threshold outside it reads as the next half step out.
STAIRCASE = [0.9 + 0.025 * step for step in range(9)]
STAIRCASE_STEP = 0.025
STAIRCASE_START = 40e-3
STAIRCASE_SPACING = 100e-3
STAIRCASE_WINDOW = 95e-3


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise SystemExit(f"{name} is not set: run this through signoff")
    return value


def header_params(header):
    """The header's .param lines, which must come after a deck's own defaults."""
    return [line for line in header.read_text().splitlines() if line.lower().startswith(".param")]


def flatten(path):
    """A deck's lines with every .include inlined, each path taken from the including file's folder."""
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            lines += flatten((path.parent / fields[1].strip('"')).resolve())
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def compose(deck, header, netlist, seed_offset, fill=None):
    """A runnable deck: title, corner header, this deck's seed, the cells, the body, the corner's parameters again.

    Each deck of a sample draws from its own seed, derived from the sample's, so that blocks in different decks
    do not repeat one another's mismatch draws. The header's parameters come again after the body, because a
    deck's own defaults would otherwise override them.
    """
    lines = flatten(deck)
    text = "\n".join(lines)
    for placeholder, replacement in fill or []:
        if placeholder not in text:
            raise SystemExit(f"{deck.name} has no line '{placeholder}'")
        text = text.replace(placeholder, replacement)
    lines = text.splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    out = [lines[0], f".include {header}"]
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed:
        out.append(f".option seed={int(seed) * 16 + seed_offset}")
    out.append(f".include {netlist}")
    if any("sky130_fd_sc_hd__" in line for line in body):
        out.append(f".include {Path(environment('PDK_ROOT')) / KIT_CELLS}")
    out += body
    out += header_params(header)
    out.append(".end")
    return "\n".join(out) + "\n"


def run_deck(name, text, folder, minutes):
    deck = folder / f"{name}.sp"
    deck.write_text(text.replace(".control\n", ".control\nset num_threads=1\n", 1))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=minutes * 60, env=dict(os.environ, OMP_NUM_THREADS="1"))
        except subprocess.TimeoutExpired:
            raise SystemExit(f"{name}: ngspice ran past {minutes} minutes") from None
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SystemExit(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if (lowered.startswith("error") or " error " in lowered or "fatal" in lowered or "aborted" in lowered
                or "co-simulator" in lowered and "mismatched" in lowered):
            raise SystemExit(f"{name}: ngspice reported '{line.strip()}', see {log}")
    return output


def block_parameters(folder, vdd):
    """Every parameter of the model, from the block decks of this corner and sample."""
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))

    stages = run_deck("stages", compose(DECKS / "stages.sp", header, netlist, 0), folder, 10)
    params = {}
    params["out2_rest"] = channel.check_range(
        "out2_rest_uv", channel.read_figures(stages, ["out2_rest_uv"])["out2_rest_uv"], -50e3, 50e3) * 1e-6
    for ota in ("ota1", "ota2"):
        table = folder / f"{ota}_gain.txt"
        if not table.exists():
            raise SystemExit(f"stages: ngspice wrote no {table.name}")
        params[f"{ota}_gain"] = channel.read_gain_table(table.read_text())

    run_deck("ota_noise", compose(DECKS / "ota_noise.sp", header, netlist, 1), folder, 10)
    noise_file = folder / "ota_noise.txt"
    if not noise_file.exists():
        raise SystemExit("ota_noise: ngspice wrote no spectrum")
    params["ota_noise"] = channel.read_spectrum(noise_file.read_text())

    dac = run_deck("dac", compose(DECKS / "dac.sp", header, netlist, 2), folder, 20)
    names = [f"step_{code}" for code in CODE_NAMES] + [f"step_end_{code}" for code in CODE_NAMES]
    figures = channel.read_figures(dac, names)
    params["step_start"] = [channel.check_range(f"step_{c}", figures[f"step_{c}"], 0, vdd) for c in CODE_NAMES]
    params["step_end"] = [channel.check_range(f"step_end_{c}", figures[f"step_end_{c}"], 0, vdd) for c in CODE_NAMES]

    comparator = run_deck("comparator", compose(DECKS / "comparator.sp", header, netlist, 3), folder, 20)
    figures = channel.read_figures(comparator, [f"offset_{code}" for code in CODE_NAMES])
    params["offset"] = [channel.check_range(f"offset_{c}", figures[f"offset_{c}"], -0.05, 0.05) for c in CODE_NAMES]

    # A table left by an earlier run must not stand in for this one.
    table = folder / "clamp_iv.txt"
    table.unlink(missing_ok=True)
    clamp = run_deck("clamp", compose(DECKS / "clamp.sp", header, netlist, 5), folder, 10)
    figures = channel.read_figures(clamp, ["out2_low", "out2_high"])
    params["out2_low"] = channel.check_range("out2_low", figures["out2_low"], 0, vdd / 4)
    params["out2_high"] = channel.check_range("out2_high", figures["out2_high"], vdd / 2, vdd)
    if not table.exists():
        raise channel.BenchOutputError("clamp: ngspice wrote no clamp_iv.txt")
    params["clamp_iv"] = channel.read_clamp_table(table.read_text())
    params["vrest2"] = vdd / 4  # level 8; the rest_level bench holds each plate within 0.016 VBAT of it
    return params


def plain(params):
    """JSON form of the parameters: gain tables as frequency, real and imaginary lists."""
    out = {}
    for name, value in params.items():
        if name.endswith("_gain"):
            frequency, gain = value
            value = {"frequency": frequency.tolist(), "real": gain.real.tolist(), "imag": gain.imag.tolist()}
        elif isinstance(value, np.ndarray):
            value = value.tolist()
        out[name] = value
    return out


def from_plain(params):
    """The parameters back from their JSON form, as the model takes them."""
    out = dict(params)
    for name, value in params.items():
        if name.endswith("_gain"):
            out[name] = (np.array(value["frequency"]), np.array(value["real"]) + 1j * np.array(value["imag"]))
        elif name in ("ota_noise", "clamp_iv"):
            out[name] = np.array(value)
    return out


def record(folder, name, data):
    (folder / name).write_text(json.dumps(data, indent=1) + "\n")


def model_figures(folder):
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    net = channel.read_network(NETWORK.read_text())
    params = block_parameters(folder, vdd)
    result = channel.evaluate(net, params, vdd, temp)
    thresholds = result.pop("thresholds")
    linear = result.pop("linear_thresholds")
    triangles = result.pop("triangle_thresholds")
    record(folder, "model.json", {
        "corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"), "vdd": vdd, "temp": temp,
        "params": plain(params), "figures": result,
        "thresholds_uv": {f"{code} {when}": value * 1e6 for (code, when), value in thresholds.items()},
        "linear_uv": {f"{code} {when}": value * 1e6 for (code, when), value in linear.items()},
        "ideal_uv": [channel.ideal_threshold(code, vdd) * 1e6 for code in channel.CODES],
        "triangle_uv": [value * 1e6 for value in triangles],
    })
    return result, triangles


def staircase_source(predicted):
    """The electrode source: one standard triangle for each ratio of the staircase."""
    source = ["vsrc source 0 pwl(0 0"]
    for index, ratio in enumerate(STAIRCASE):
        start = STAIRCASE_START + index * STAIRCASE_SPACING
        amplitude = ratio * predicted
        source.append(f"+ {start:.6g} 0 {start + 2e-3:.6g} {amplitude:.6g} {start + 15e-3:.6g} 0")
    source[-1] += ")"
    return "\n".join(source)


def staircase_measures():
    """The transient, to the end of the last detect window, and the highest detect in each triangle's window."""
    end = STAIRCASE_START + (len(STAIRCASE) - 1) * STAIRCASE_SPACING + STAIRCASE_WINDOW
    lines = [f".tran 20u {end + 5e-3:.6g} 0 20u uic"]
    for index in range(len(STAIRCASE)):
        start = STAIRCASE_START + index * STAIRCASE_SPACING
        lines.append(f".meas tran seen{index} max v(detect) from={start:.6g} to={start + STAIRCASE_WINDOW:.6g}")
    return "\n".join(lines)


def detections(output, count):
    names = [f"seen{index}" for index in range(count)]
    figures = channel.read_figures(output, names)
    return [figures[name] for name in names]


def agreement(folder, code):
    _, triangles = model_figures(folder)
    predicted = triangles[code]
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    deck = compose_staircase(header, netlist, predicted, code)
    output = run_deck("staircase", deck, folder, 40)
    vddl = float(environment("SIGNOFF_VDDL"))
    seen = [value > vddl / 2 for value in detections(output, len(STAIRCASE))]
    amplitudes = [ratio * predicted for ratio in STAIRCASE]
    if not any(seen):
        measured = None
        note = f"no step was detected: the transistors' threshold lies above {STAIRCASE[-1]:.3g} of the model's"
        error = (STAIRCASE[-1] - 1 + STAIRCASE_STEP / 2) * 100
    elif seen[0]:
        measured = None
        note = f"every step was detected: the transistors' threshold lies below {STAIRCASE[0]:.3g} of the model's"
        error = (1 - STAIRCASE[0] + STAIRCASE_STEP / 2) * 100
    else:
        first = seen.index(True)
        measured = (amplitudes[first - 1] + amplitudes[first]) / 2
        error = abs(measured - predicted) / predicted * 100
        note = "detected from step %d on; %s" % (first, "monotonic" if all(seen[first:]) else "NOT monotonic")
    record(folder, "agreement.json", {"code": code, "predicted_uv": predicted * 1e6, "amplitudes_uv": [a * 1e6 for a in amplitudes],
                                      "seen": seen, "measured_uv": None if measured is None else measured * 1e6,
                                      "note": note})
    print(f"agreement: {note}")
    print(f"predicted_uv = {predicted * 1e6:.4g}")
    if measured is not None:
        print(f"measured_uv = {measured * 1e6:.4g}")
    print(f"code{code}_error_pct = {error:.4g}")


def compose_staircase(header, netlist, predicted, code):
    if not (ROOT / "build" / "rtl" / "sequencer.vvp").exists():
        raise SystemExit("the sequencer is not built: run make rtl")
    codes = "\n".join(f"vc{bit} c{bit} 0 {{{(code >> bit) & 1}*vddl}}" for bit in range(4))
    return compose(DECKS / "staircase.sp", header, netlist, 4,
                   fill=[("* CODE SOURCES", codes), ("* STAIRCASE SOURCE", staircase_source(predicted)),
                         ("* DETECTION MEASURES", staircase_measures())])


def main():
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in ("model", "agreement") or \
            len(sys.argv) == 3 and (sys.argv[1] != "agreement" or sys.argv[2] not in CODE_NAMES):
        raise SystemExit(__doc__)
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if sys.argv[1] == "model":
            result, _ = model_figures(folder)
            for name, value in result.items():
                print(f"{name} = {value:.6g}")
        else:
            agreement(folder, int(sys.argv[2]) if len(sys.argv) == 3 else 0)
    except channel.BenchOutputError as error:
        raise SystemExit(f"model: {error}") from None


if __name__ == "__main__":
    main()
