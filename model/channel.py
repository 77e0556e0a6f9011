"""Error and noise model of the swellsense channel.

The parameters come from the block decks in model/decks, run at one corner and mismatch sample by model/bench.py.
The network values come from the board parts of the whole-circuit benches (benches/network.inc).
"""

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
NOMINAL_GAIN = 660.0
BAND_CENTRE_HZ = 120.0
CODES = range(16)
NETWORK_PARTS = ("rel", "c1", "r1a", "c5", "r1b", "r2", "c3", "r3", "r4", "cl")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchOutputError(ValueError):
    """A block deck's output is missing, garbled or out of its physical range."""


# READING

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchOutputError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_network(text):
    """Values of the board parts, by element name."""
    parts = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        if name in parts:
            raise BenchOutputError(f"network part {name} given twice")
        if name in NETWORK_PARTS:
            if len(fields) != 4:
                raise BenchOutputError(f"network line not understood: {line!r}")
            parts[name] = spice_number(fields[3])
    missing = [name for name in NETWORK_PARTS if name not in parts]
    if missing:
        raise BenchOutputError(f"network parts missing: {' '.join(missing)}")
    if any(value <= 0 for value in parts.values()):
        raise BenchOutputError("a network part is not positive")
    return parts


def read_figures(text, names):
    """Values of 'name = number' lines. Every name must appear exactly once with a finite number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise BenchOutputError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchOutputError(f"{name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BenchOutputError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchOutputError(f"missing from the bench output: {' '.join(missing)}")
    return found


def read_columns(text, count, what):
    """Rows of numbers, count to a line, from a file that wrdata wrote. Blank lines are skipped."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise BenchOutputError(f"{what} line not understood: {line!r}")
        try:
            rows.append(tuple(float(field) for field in fields))
        except ValueError:
            raise BenchOutputError(f"{what} line not understood: {line!r}") from None
    return rows


def read_spectrum(text):
    """Two columns, frequency and density, at rising frequencies."""
    rows = read_columns(text, 2, "spectrum")
    if len(rows) < 10:
        raise BenchOutputError("spectrum has fewer than 10 points")
    spectrum = np.array(rows)
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum[:, 1] <= 0) or np.any(np.diff(spectrum[:, 0]) <= 0):
        raise BenchOutputError("spectrum has a non-finite, non-positive or unordered point")
    return spectrum


def check_range(name, value, low, high):
    if not low <= value <= high:
        raise BenchOutputError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
    return value


# OTA

def read_gain_table(text):
    """An OTA's open-loop gain as wrdata writes it: frequency, real part, frequency, imaginary part."""
    rows = []
    for frequency, real, again, imaginary in read_columns(text, 4, "gain table"):
        if again != frequency:
            raise BenchOutputError(f"gain table columns disagree at {frequency:g} Hz")
        rows.append((frequency, complex(real, imaginary)))
    if len(rows) < 50:
        raise BenchOutputError("gain table has fewer than 50 points")
    frequency = np.array([row[0] for row in rows])
    gain = np.array([row[1] for row in rows])
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(np.diff(frequency) <= 0):
        raise BenchOutputError("gain table has a non-finite or unordered point")
    if frequency[0] > 0.5 or frequency[-1] < 5e4:
        raise BenchOutputError("gain table does not span 0.5 Hz to 50 kHz")
    return frequency, gain


def tabulated_gain(table):
    """A(f) between the points of an AC run: log magnitude and unwrapped phase, each linear in log frequency."""
    frequency, gain = table
    log_frequency = np.log(frequency)
    log_magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))

    def ota(at):
        at = np.log(np.asarray(at, dtype=float))
        if np.any(at < log_frequency[0] - 1e-9) or np.any(at > log_frequency[-1] + 1e-9):
            raise BenchOutputError("the model needs the OTA's gain outside its table")
        return np.exp(np.interp(at, log_frequency, log_magnitude) + 1j * np.interp(at, log_frequency, phase))

    return ota


def constant_gain(gain):
    """An OTA with the same gain at every frequency, for checks of the network alone."""
    return lambda at: np.full(np.shape(at), complex(gain))


# STAGES

def impedance_capacitor(capacitance, frequency):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    with np.errstate(divide="ignore"):
        return 1 / (s * capacitance)


def stage1_input(net, frequency):
    """Thevenin source at the C5 node per volt at the electrode, and the impedance that drives in1."""
    source = net["rel"] + impedance_capacitor(net["c1"], frequency) + net["r1a"]
    shunt = impedance_capacitor(net["c5"], frequency)
    divider = shunt / (source + shunt)
    return divider, source * shunt / (source + shunt) + net["r1b"]


def loop_factor(feedback, input_impedance, open_loop):
    """A beta / (1 + A beta), with beta = Zi/(Zi + Zf)."""
    return 1 / (1 + (1 + feedback / input_impedance) / open_loop)


def inverting_stage(feedback, input_impedance, open_loop):
    """-Zf/Zi, reduced by the loop gain."""
    return -feedback / input_impedance * loop_factor(feedback, input_impedance, open_loop)


def stage_gains(net, ota1, ota2, frequency):
    """Electrode to out1 and out1 to out2. ota1 and ota2 give each OTA's open-loop gain at a frequency."""
    divider, input1 = stage1_input(net, frequency)
    gain1 = divider * inverting_stage(net["r2"], input1, ota1(frequency))
    input2 = impedance_capacitor(net["c3"], frequency) + net["r3"]
    gain2 = inverting_stage(net["r4"], input2, ota2(frequency))
    return gain1, gain2


def channel_gain(net, ota1, ota2, frequency):
    gain1, gain2 = stage_gains(net, ota1, ota2, frequency)
    return gain1 * gain2


def band_edges(net, ota1, ota2):
    """The two frequencies 3 dB below the peak gain, on a fine logarithmic grid."""
    frequency = np.logspace(0, 4, 8001)
    gain = np.abs(channel_gain(net, ota1, ota2, frequency))
    peak = int(np.argmax(gain))
    edge = gain[peak] / math.sqrt(2)
    if gain[0] >= edge or gain[-1] >= edge:
        raise BenchOutputError("the band has no edge between 1 Hz and 10 kHz")
    low = np.interp(edge, gain[: peak + 1], frequency[: peak + 1])
    high = np.interp(-edge, -gain[peak:], frequency[peak:])
    return float(low), float(high), float(frequency[peak]), float(gain[peak])


# STANDARD TRIANGLE

def triangle_peak(net, ota1, ota2, rise=2e-3, fall=13e-3, step=10e-6, span=2.0):
    """Peak of out2 per volt of a standard triangle at the electrode, through the channel's transfer function."""
    points = int(round(span / step))
    time = np.arange(points) * step
    triangle = np.interp(time, [0, rise, rise + fall, span], [0, 1, 0, 0])
    frequency = np.fft.rfftfreq(points, step)
    gain = np.zeros(frequency.size, dtype=complex)
    gain[1:] = channel_gain(net, ota1, ota2, frequency[1:])
    response = np.fft.irfft(np.fft.rfft(triangle) * gain, points)
    return float(np.max(response))


# THRESHOLD

def ideal_threshold(code, vdd):
    """(c + 1) VDD / (32 x 660), the specification's threshold."""
    return (code + 1) * vdd / (32 * NOMINAL_GAIN)


def threshold_at_out2(step, comparator_offset, out2_rest):
    """Swing of out2 above its rest that trips the comparator: VTH - VREST plus the offset, less out2's rest error."""
    return step + comparator_offset - out2_rest


def input_thresholds(params, gain_120):
    """Input threshold of every code, just after a refresh and 2 s later: {(code, 'start'|'end'): volts}."""
    thresholds = {}
    for code in CODES:
        for when in ("start", "end"):
            swing = threshold_at_out2(params[f"step_{when}"][code], params["offset"][code], params["out2_rest"])
            thresholds[(code, when)] = swing / gain_120
    return thresholds


def error_ratio(threshold, code, vdd):
    """|threshold - ideal| over the specification's allowance, 15% of the ideal plus 40 uV."""
    ideal = ideal_threshold(code, vdd)
    return abs(threshold - ideal) / (0.15 * ideal + 40e-6)


def worst_error(thresholds, vdd):
    """The largest error ratio over every code and both ends of the refresh interval, and where it lies."""
    worst = None
    for (code, when), threshold in thresholds.items():
        ratio = error_ratio(threshold, code, vdd)
        if worst is None or ratio > worst[0]:
            worst = (ratio, code, when)
    return worst


# NOISE

def thermal_density(resistance, temp_c):
    """Open-circuit voltage density of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * resistance


def input_noise_density(net, ota1, ota2, ota_noise, temp_c, frequency):
    """Electrode-referred noise density, V^2/Hz, of the network's resistors and both OTAs.

    Each source is taken to out2 and divided by the channel gain. A voltage in series with an input resistor
    sees that stage's gain from its Thevenin source, one in series with a feedback resistor sees A beta/(1 + A beta),
    and an OTA's input noise sees the noise gain 1 - H of its stage, reduced by the loop gain.
    """
    frequency = np.asarray(frequency, dtype=float)
    divider, input1 = stage1_input(net, frequency)
    input2 = impedance_capacitor(net["c3"], frequency) + net["r3"]
    loop1 = loop_factor(net["r2"], input1, ota1(frequency))
    loop2 = loop_factor(net["r4"], input2, ota2(frequency))
    gain1 = -net["r2"] / input1 * loop1
    gain2 = -net["r4"] / input2 * loop2
    total = divider * gain1 * gain2
    en = np.exp(np.interp(np.log(frequency), np.log(ota_noise[:, 0]), np.log(ota_noise[:, 1])))

    at_out2 = (
        (thermal_density(net["rel"] + net["r1a"], temp_c) * np.abs(divider * gain1 * gain2) ** 2)
        + thermal_density(net["r1b"], temp_c) * np.abs(gain1 * gain2) ** 2
        + thermal_density(net["r2"], temp_c) * np.abs(loop1 * gain2) ** 2
        + en**2 * np.abs((1 + net["r2"] / input1) * loop1 * gain2) ** 2
        + thermal_density(net["r3"], temp_c) * np.abs(gain2) ** 2
        + thermal_density(net["r4"], temp_c) * np.abs(loop2) ** 2
        + en**2 * np.abs((1 + net["r4"] / input2) * loop2) ** 2
    )
    return at_out2 / np.abs(total) ** 2


def band_noise(net, ota1, ota2, ota_noise, temp_c, low=70.0, high=200.0):
    """Electrode-referred rms noise from low to high, Vrms."""
    frequency = np.linspace(low, high, 1301)
    density = input_noise_density(net, ota1, ota2, ota_noise, temp_c, frequency)
    return math.sqrt(np.trapezoid(density, frequency))


# WHOLE MODEL

def evaluate(net, params, vdd, temp_c):
    """Every figure of the model from the network and the block parameters."""
    ota1 = tabulated_gain(params["ota1_gain"])
    ota2 = tabulated_gain(params["ota2_gain"])
    stage1, stage2 = stage_gains(net, ota1, ota2, BAND_CENTRE_HZ)
    gain_120 = float(abs(stage1 * stage2))
    low, high, peak_hz, peak_gain = band_edges(net, ota1, ota2)
    thresholds = input_thresholds(params, gain_120)
    ratio, worst_code, worst_when = worst_error(thresholds, vdd)
    peak_per_volt = triangle_peak(net, ota1, ota2)
    swings = [threshold_at_out2(params["step_start"][code], params["offset"][code], params["out2_rest"])
              for code in CODES]
    steps = np.array(params["step_start"])
    dac_gain = float(np.polyfit(np.arange(1, 17), steps, 1)[0] / (vdd / 32))
    return {
        "threshold_error_ratio": ratio,
        "worst_code": worst_code,
        "worst_end": 0 if worst_when == "start" else 1,
        "gain_120": gain_120,
        "ota1_gain_120": float(abs(ota1(BAND_CENTRE_HZ))),
        "ota1_phase_120_deg": float(np.degrees(np.angle(ota1(BAND_CENTRE_HZ)))),
        "ota2_gain_120": float(abs(ota2(BAND_CENTRE_HZ))),
        "ota2_phase_120_deg": float(np.degrees(np.angle(ota2(BAND_CENTRE_HZ)))),
        "stage1_gain_120": float(abs(stage1)),
        "stage2_gain_120": float(abs(stage2)),
        "f_low_hz": low,
        "f_high_hz": high,
        "peak_gain": peak_gain,
        "dac_gain": dac_gain,
        "code0_threshold_uv": thresholds[(0, "start")] * 1e6,
        "code15_threshold_uv": thresholds[(15, "start")] * 1e6,
        "triangle_peak_per_volt": peak_per_volt,
        "triangle_code0_uv": swings[0] / peak_per_volt * 1e6,
        "noise_uvrms": band_noise(net, ota1, ota2, params["ota_noise"], temp_c) * 1e6,
        "thresholds": thresholds,
        "triangle_thresholds": [swing / peak_per_volt for swing in swings],
    }
