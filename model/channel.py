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

CLIP_CYCLES = 6
CLIP_STEPS = 128
CLAMP_TABLE_TOP = 0.4
CLAMP_FLOOR = 1e-18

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


# CLIPPING IN STAGE 2

def read_clamp_table(text):
    """The clamp's current from in2 to out2 against out2, as wrdata writes a DC sweep: volts, amperes.

    A swapped sign or sweep would read as a clamp that conducts at rest, so the current must flow from in2 to
    out2 and be larger at VSS than at the top of the sweep.
    """
    rows = read_columns(text, 2, "clamp table")
    if len(rows) < 20:
        raise BenchOutputError("clamp table has fewer than 20 points")
    table = np.array(rows)
    out2, current = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(np.diff(out2) <= 0):
        raise BenchOutputError("clamp table has a non-finite or unordered point")
    if out2[0] > 1e-3 or out2[-1] < CLAMP_TABLE_TOP - 1e-3:
        raise BenchOutputError(f"clamp table does not span 0 to {CLAMP_TABLE_TOP:g} V")
    if np.any(current < -1e-12) or current[0] <= current[-1]:
        raise BenchOutputError("clamp table: the current does not flow from in2 to out2, or does not rise toward VSS")
    return table


def tabulated_clamp(table):
    """I(out2), log current linear in out2 between the table's points.

    Below the table the current is held. Above it, the current keeps falling at the slope of the last interval,
    as in weak inversion, so that it does not stay at the table's last value up to the rest.
    """
    out2 = table[:, 0]
    log_current = np.log(np.maximum(table[:, 1], CLAMP_FLOOR))
    slope = min(0.0, (log_current[-1] - log_current[-2]) / (out2[-1] - out2[-2]))

    def clamp(at):
        at = np.asarray(at, dtype=float)
        above = log_current[-1] + slope * (at - out2[-1])
        return np.exp(np.where(at > out2[-1], above, np.interp(at, out2, log_current)))

    return clamp


def no_clamp(at):
    return np.zeros(np.shape(at))


def stage2_tables(net, open_loop, clamp, rest, low, high, points=4001):
    """Stage 2 as one state, v3 on C3, driven by w = out1 - v3, each voltage a deviation from its rest.

    OTA 2 settles its loop in tens of microseconds, so at 120 Hz it is taken as static:
        KCL at in2   (w - e)/R3 + (x - e)/R4 = I(rest + x)
        OTA 2        x = -A e while low <= rest + x <= high, else x stays at that rail and e follows from KCL
        C3           C3 dv3/dt = (w - e)/R3
    with x and e the deviations of out2 and in2, and I the clamp's current from in2 to out2. In the loop KCL gives
    w from x, so the tables run along x; beyond either rail, e and C3's current are linear in w.
    Returns w, C3's current and x, at points of rising w for np.interp.
    """
    g3, g4 = 1 / net["r3"], 1 / net["r4"]
    x = np.linspace(high - rest, low - rest, points)
    current = clamp(rest + x)
    e = -x / open_loop
    w = e + ((e - x) * g4 + current) / g3
    if np.any(np.diff(w) <= 0):
        raise BenchOutputError("the clamp's current rises with out2, so stage 2 has no single solution")

    # Beyond the rails
    far = 100.0
    w_rails = np.array([w[0] - far, w[-1] + far])
    x_rails = x[[0, -1]]
    e_rails = (g3 * w_rails + g4 * x_rails - current[[0, -1]]) / (g3 + g4)
    w = np.concatenate(([w_rails[0]], w, [w_rails[1]]))
    e = np.concatenate(([e_rails[0]], e, [e_rails[1]]))
    x = np.concatenate(([x_rails[0]], x, [x_rails[1]]))
    return w, (w - e) * g3, x


def stage2_peaks(tables, net, amplitudes, cycles=CLIP_CYCLES, steps=CLIP_STEPS):
    """Highest x over the last of the cycles, for out1 = a sin(wt) at 120 Hz and each amplitude a.

    v3 starts at its linear steady state, -a w tau/(1 + (w tau)^2) with tau = R3 C3, and RK4 integrates
    C3 dv3/dt = i3(out1 - v3) with i3 from the tables.
    """
    w_table, current_table, x_table = tables
    amplitudes = np.asarray(amplitudes, dtype=float)
    omega = 2 * math.pi * BAND_CENTRE_HZ
    interval = 1 / (BAND_CENTRE_HZ * steps)
    wave = np.sin(omega * interval / 2 * np.arange(2 * steps + 1))

    def slope(phase, v3):
        return np.interp(amplitudes * wave[phase] - v3, w_table, current_table) / net["c3"]

    tau = net["r3"] * net["c3"]
    v3 = -amplitudes * omega * tau / (1 + (omega * tau) ** 2)
    peak = np.full(amplitudes.shape, -np.inf)
    for step in range(cycles * steps):
        phase = 2 * (step % steps)
        k1 = slope(phase, v3)
        k2 = slope(phase + 1, v3 + interval / 2 * k1)
        k3 = slope(phase + 1, v3 + interval / 2 * k2)
        k4 = slope(phase + 2, v3 + interval * k3)
        v3 = v3 + interval / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if step >= (cycles - 1) * steps:
            peak = np.maximum(peak, np.interp(amplitudes * wave[phase + 2] - v3, w_table, x_table))
    return peak


def stage2_model(net, params):
    """Stage 2's equations at this corner: OTA 2's gain, the clamp and the rails from the block decks.

    OTA 2's gain is taken at the bottom of its table, not at 120 Hz. There it is mostly phase, which the linear
    threshold already carries, and as a static gain it would move in2 while the clamp holds out2 still, where the
    OTA, an integrator, leaves in2 at rest. The floor is the highest out2 at which the clamp or the rail acts.
    """
    if params.get("clamp_iv") is None:
        raise BenchOutputError("the model has no clamp table")
    open_loop = float(abs(params["ota2_gain"][1][0]))
    clamp = tabulated_clamp(params["clamp_iv"])
    rest = params["vrest2"] + params["out2_rest"]
    return {"tables": stage2_tables(net, open_loop, clamp, rest, params["out2_low"], params["out2_high"]),
            "linear": stage2_tables(net, open_loop, no_clamp, rest, rest - 100.0, rest + 100.0),
            "net": net, "rest": rest, "floor": max(params["out2_low"], float(params["clamp_iv"][-1, 0]))}


def clipping_factors(stage2, swings):
    """For each swing of out2 that trips the comparator, out1's amplitude that reaches it over the linear one.

    The linear amplitude is swing / p, with p the peak per volt of the same equations without clamp or rails.
    The clipped one is the least amplitude whose highest x reaches the swing: a grid from 0.8 to 3 times the
    linear, then twice a finer grid across the interval that holds the crossing, then linear interpolation.
    """
    swings = np.asarray(swings, dtype=float)
    per_volt = stage2_peaks(stage2["linear"], stage2["net"], [1.0])[0]
    low = np.full(swings.shape, 0.8)
    high = np.full(swings.shape, 3.0)
    for points in (24, 8, 8):
        grid = low[:, None] * (high / low)[:, None] ** np.linspace(0, 1, points)
        peaks = stage2_peaks(stage2["tables"], stage2["net"], (grid * swings[:, None] / per_volt).ravel())
        reached = peaks.reshape(grid.shape) >= swings[:, None]
        if not np.all(reached[:, -1]) or np.any(reached[:, 0]):
            raise BenchOutputError("a clipped code's threshold lies outside 0.8 to 3 times its linear one")
        first = np.argmax(reached, axis=1)
        rows = np.arange(swings.size)
        low, high = grid[rows, first - 1], grid[rows, first]
        below, above = peaks.reshape(grid.shape)[rows, first - 1], peaks.reshape(grid.shape)[rows, first]
    return low + (high - low) * (swings - below) / (above - below)


# THRESHOLD

def ideal_threshold(code, vdd):
    """(c + 1) VDD / (32 x 660), the specification's threshold."""
    return (code + 1) * vdd / (32 * NOMINAL_GAIN)


def threshold_at_out2(step, comparator_offset, out2_rest):
    """Swing of out2 above its rest that trips the comparator: VTH - VREST plus the offset, less out2's rest error."""
    return step + comparator_offset - out2_rest


def input_thresholds(params, gain_120, stage2=None):
    """Input threshold of every code, just after a refresh and 2 s later: {(code, 'start'|'end'): volts}.

    Linear, swing / |H(120 Hz)|, unless stage2 (from stage2_model) is given: then a code whose out2 falls to the
    clamp or the lower rail has its linear threshold multiplied by its clipping factor.
    """
    swings = {(code, when): threshold_at_out2(params[f"step_{when}"][code], params["offset"][code],
                                              params["out2_rest"])
              for code in CODES for when in ("start", "end")}
    thresholds = {key: swing / gain_120 for key, swing in swings.items()}
    if stage2 is None:
        return thresholds

    clipped = [key for key, swing in swings.items() if stage2["rest"] - swing < stage2["floor"]]
    if clipped:
        factors = clipping_factors(stage2, [swings[key] for key in clipped])
        for key, factor in zip(clipped, factors):
            thresholds[key] *= float(factor)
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
    """Every figure of the model from the network and the block parameters.

    "thresholds" carries stage 2's clipping and clamp, "linear_thresholds" is the same without them.
    """
    ota1 = tabulated_gain(params["ota1_gain"])
    ota2 = tabulated_gain(params["ota2_gain"])
    stage1, stage2 = stage_gains(net, ota1, ota2, BAND_CENTRE_HZ)
    gain_120 = float(abs(stage1 * stage2))
    low, high, peak_hz, peak_gain = band_edges(net, ota1, ota2)
    linear = input_thresholds(params, gain_120)
    thresholds = input_thresholds(params, gain_120, stage2_model(net, params))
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
        "code7_threshold_uv": thresholds[(7, "start")] * 1e6,
        "code12_threshold_uv": thresholds[(12, "start")] * 1e6,
        "code15_threshold_uv": thresholds[(15, "start")] * 1e6,
        "code15_clip_factor": thresholds[(15, "start")] / linear[(15, "start")],
        "out2_low_mv": params["out2_low"] * 1e3,
        "clamp_na_at_100mv": float(tabulated_clamp(params["clamp_iv"])(0.1)) * 1e9,
        "triangle_peak_per_volt": peak_per_volt,
        "triangle_code0_uv": swings[0] / peak_per_volt * 1e6,
        "noise_uvrms": band_noise(net, ota1, ota2, params["ota_noise"], temp_c) * 1e6,
        "thresholds": thresholds,
        "linear_thresholds": linear,
        "triangle_thresholds": [swing / peak_per_volt for swing in swings],
    }
