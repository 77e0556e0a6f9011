import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import channel  # noqa: E402

NETWORK = channel.read_network((ROOT / "benches" / "network.inc").read_text())
IDEAL = channel.constant_gain(1e9)


# NETWORK

def test_network_values():
    assert NETWORK["c1"] == pytest.approx(22e-9)
    assert NETWORK["r2"] == pytest.approx(12.9e6)
    assert NETWORK["r4"] == pytest.approx(46.5e6)
    assert NETWORK["cl"] == pytest.approx(50e-12)


def test_network_missing_part_fails():
    text = "\n".join(line for line in (ROOT / "benches" / "network.inc").read_text().splitlines()
                     if not line.startswith("c5"))
    with pytest.raises(channel.BenchOutputError):
        channel.read_network(text)


# GAIN AND BAND

def test_gain_at_band_centre():
    # The plan sets R2 so that the channel gives 660 at 120 Hz with ideal amplifiers.
    gain = channel.channel_gain(NETWORK, IDEAL, IDEAL, 120.0)
    assert abs(gain) == pytest.approx(660.8, rel=0.003)


def test_channel_is_non_inverting_and_each_stage_inverts():
    stage1, stage2 = channel.stage_gains(NETWORK, IDEAL, IDEAL, 120.0)
    assert stage1.real < 0 and stage2.real < 0
    assert abs(math.degrees(np.angle(stage1 * stage2))) < 45


def test_band_edges():
    low, high, _, _ = channel.band_edges(NETWORK, IDEAL, IDEAL)
    assert low == pytest.approx(51.2, rel=0.02)
    assert high == pytest.approx(348.3, rel=0.02)


def test_finite_gain_lowers_the_band_centre_gain():
    slow = channel.constant_gain(-30j)
    assert abs(channel.channel_gain(NETWORK, slow, IDEAL, 120.0)) < abs(channel.channel_gain(NETWORK, IDEAL, IDEAL, 120.0))


def test_tabulated_gain_interpolates_and_refuses_to_extrapolate():
    frequency = np.logspace(-1, 5, 121)
    gain = 1e5 / (1 + 1j * frequency / 0.4)
    ota = channel.tabulated_gain((frequency, gain))
    assert ota(120.0) == pytest.approx(1e5 / (1 + 1j * 300), rel=1e-3)
    with pytest.raises(channel.BenchOutputError):
        ota(2e5)


# STANDARD TRIANGLE

def triangle_peak_by_integration(net, rise=2e-3, fall=13e-3, step=1e-6, span=0.1):
    """The ideal-amplifier channel integrated in time, an independent check of the transfer-function method."""
    def derivative(state, source):
        c1_voltage, n5, c3_voltage = state
        current1 = (source - c1_voltage - n5) / (net["rel"] + net["r1a"])
        out1 = -net["r2"] * n5 / net["r1b"]
        current3 = (out1 - c3_voltage) / net["r3"]
        return np.array([current1 / net["c1"], (current1 - n5 / net["r1b"]) / net["c5"], current3 / net["c3"]]), \
            -net["r4"] * current3

    def triangle(time):
        return np.interp(time, [0, rise, rise + fall, span], [0, 1, 0, 0])

    state = np.zeros(3)
    peak = 0.0
    for index in range(int(span / step)):
        time = index * step
        k1, out2 = derivative(state, triangle(time))
        k2, _ = derivative(state + step / 2 * k1, triangle(time + step / 2))
        k3, _ = derivative(state + step / 2 * k2, triangle(time + step / 2))
        k4, _ = derivative(state + step * k3, triangle(time + step))
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        peak = max(peak, out2)
    return peak


def test_triangle_peak_matches_time_integration():
    expected = triangle_peak_by_integration(NETWORK)
    assert channel.triangle_peak(NETWORK, IDEAL, IDEAL) == pytest.approx(expected, rel=0.01)


# THRESHOLD

def make_params(vdd, offset=0.0, rest=0.0, droop=0.0):
    steps = [(code + 1) * vdd / 32 for code in channel.CODES]
    return {"step_start": steps, "step_end": [step + droop for step in steps],
            "offset": [offset] * 16, "out2_rest": rest}


def test_ideal_threshold_known_answer():
    assert channel.ideal_threshold(0, 2.8) == pytest.approx(132.58e-6, rel=1e-4)
    assert channel.ideal_threshold(15, 2.0) == pytest.approx(1515.2e-6, rel=1e-4)


def test_threshold_known_answer_and_signs():
    thresholds = channel.input_thresholds(make_params(2.8, offset=6.6e-3, rest=-1.0e-3), 660.0)
    # (87.5 mV + 6.6 mV + 1.0 mV) / 660
    assert thresholds[(0, "start")] == pytest.approx(144.09e-6, rel=1e-3)
    thresholds = channel.input_thresholds(make_params(2.8, offset=-6.6e-3, rest=1.0e-3), 660.0)
    assert thresholds[(0, "start")] == pytest.approx(121.06e-6, rel=1e-3)


def test_ideal_parts_give_no_error():
    thresholds = channel.input_thresholds(make_params(2.0), 660.0)
    ratio, _, _ = channel.worst_error(thresholds, 2.0)
    assert ratio == pytest.approx(0.0, abs=1e-9)


def test_error_ratio_known_answer():
    # 15% of 132.58 uV plus 40 uV is 59.89 uV.
    ideal = channel.ideal_threshold(0, 2.8)
    assert channel.error_ratio(ideal + 30e-6, 0, 2.8) == pytest.approx(30 / 59.89, rel=1e-3)
    assert channel.error_ratio(ideal - 30e-6, 0, 2.8) == pytest.approx(30 / 59.89, rel=1e-3)


@pytest.mark.parametrize("worst_code", [0, 15])
@pytest.mark.parametrize("worst_when", ["start", "end"])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_error_is_found_in_either_order(worst_code, worst_when, sign):
    vdd = 2.0
    thresholds = {(code, when): channel.ideal_threshold(code, vdd) * 1.05
                  for code in channel.CODES for when in ("start", "end")}
    allowance = 0.15 * channel.ideal_threshold(worst_code, vdd) + 40e-6
    thresholds[(worst_code, worst_when)] = channel.ideal_threshold(worst_code, vdd) + sign * 0.9 * allowance
    ratio, code, when = channel.worst_error(thresholds, vdd)
    assert (code, when) == (worst_code, worst_when)
    assert ratio == pytest.approx(0.9, rel=1e-6)


def test_droop_end_of_interval_is_judged():
    params = make_params(2.0, droop=-10e-3)
    thresholds = channel.input_thresholds(params, 660.0)
    ratio, code, when = channel.worst_error(thresholds, 2.0)
    assert when == "end" and code == 0
    assert ratio == pytest.approx(10e-3 / 660 / (0.15 * 2.0 / 32 / 660 + 40e-6), rel=1e-6)


# CLIPPING IN STAGE 2

def exponential_clamp(at_100mv, mv_per_decade):
    """A clamp in weak inversion: at_100mv at out2 = 0.1 V, a decade more for every mv_per_decade lower."""
    return lambda out2: at_100mv * 10 ** ((0.1 - out2) / (mv_per_decade * 1e-3))


def clamp_table(clamp):
    out2 = np.linspace(0, 0.4, 81)
    return np.column_stack([out2, clamp(out2)])


def table_text(table):
    return "".join(f" {out2:.8e}  {current:.8e} \n" for out2, current in table)


def stage2_params(vdd, clamp=None, low=0.0, open_loop=1e5):
    frequency = np.logspace(-1, 5, 121)
    current = clamp_table(clamp) if clamp else np.column_stack([np.linspace(0, 0.4, 81), np.zeros(81)])
    return {"ota2_gain": (frequency, np.full(frequency.size, complex(open_loop))), "clamp_iv": current,
            "vrest2": vdd / 4, "out2_rest": 0.0, "out2_low": low, "out2_high": vdd}


def stage2_gain(net, open_loop):
    """|out2/out1| at 120 Hz of the inverting stage with a static OTA gain."""
    feedback = net["r4"]
    source = net["r3"] + 1 / (2j * math.pi * 120.0 * net["c3"])
    return abs(feedback / source / (1 + (1 + feedback / source) / open_loop))


def stage2_peak_by_integration(net, amplitude, rest, low, high, clamp, open_loop, cycles=10, steps=200):
    """Highest out2 - rest in the last cycle of a 120 Hz burst at out1 from rest, by RK4 on the charge of C3.

    At each stage out2 is found by bisection on KCL at in2 with OTA 2 in its loop, or set to the rail it cannot
    leave, with in2 then from KCL. An independent check of the model's tables.
    """
    g3, g4 = 1 / net["r3"], 1 / net["r4"]
    clamp = clamp or (lambda out2: 0.0)

    def residual(w, x, e):
        return (w - e) * g3 + (x - e) * g4 - clamp(rest + x)

    def in2_and_out2(w):
        bottom, top = low - rest, high - rest
        if residual(w, bottom, -bottom / open_loop) >= 0:
            x = bottom
        elif residual(w, top, -top / open_loop) <= 0:
            x = top
        else:
            for _ in range(50):
                x = (bottom + top) / 2
                if residual(w, x, -x / open_loop) > 0:
                    top = x
                else:
                    bottom = x
            return -x / open_loop, x
        return ((w * g3 + x * g4 - clamp(rest + x)) / (g3 + g4)), x

    def derivative(time, v3):
        w = amplitude * math.sin(2 * math.pi * 120.0 * time) - v3
        return (w - in2_and_out2(w)[0]) * g3 / net["c3"]

    step = 1 / 120.0 / steps
    v3, peak = 0.0, -math.inf
    for index in range(cycles * steps):
        time = index * step
        k1 = derivative(time, v3)
        k2 = derivative(time + step / 2, v3 + step / 2 * k1)
        k3 = derivative(time + step / 2, v3 + step / 2 * k2)
        k4 = derivative(time + step, v3 + step * k3)
        v3 += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if index >= (cycles - 1) * steps:
            peak = max(peak, in2_and_out2(amplitude * math.sin(2 * math.pi * 120.0 * (time + step)) - v3)[1])
    return peak


@pytest.mark.parametrize("vdd, clamp", [(2.8, None), (2.0, exponential_clamp(0.3e-9, 90)),
                                        (2.0, exponential_clamp(30e-9, 90))])
def test_clipped_threshold_matches_time_integration(vdd, clamp):
    # Code 15: out2 swings half of VDD from a quarter, so its negative half-wave reaches VSS.
    swing = vdd / 2
    stage2 = channel.stage2_model(NETWORK, stage2_params(vdd, clamp))
    factor = channel.clipping_factors(stage2, [swing])[0]
    amplitude = factor * swing / stage2_gain(NETWORK, 1e5)
    peak = stage2_peak_by_integration(NETWORK, amplitude, vdd / 4, 0.0, vdd, clamp, 1e5)
    assert peak == pytest.approx(swing, rel=2e-3)


def test_hard_clip_without_clamp_known_answer():
    # The charge C3 takes while out2 sits at VSS lowers the positive half-wave, and it decays with R3 C3 before the
    # peak, so code 15 trips at 1.24 of linear: less than the 1.38 of a constant shift with out2's mean at rest.
    stage2 = channel.stage2_model(NETWORK, stage2_params(2.8))
    factors = channel.clipping_factors(stage2, [(code + 1) * 2.8 / 32 for code in range(7, 16)])
    assert factors[0] == pytest.approx(1.0, abs=1e-3)
    assert factors[-1] == pytest.approx(1.241, rel=2e-3)
    assert np.all(np.diff(factors) > 0)


def test_hard_clip_depends_on_rest_over_vdd_alone():
    factors = [channel.clipping_factors(channel.stage2_model(NETWORK, stage2_params(vdd)), [vdd / 2])[0]
               for vdd in (2.0, 2.8)]
    assert factors[0] == pytest.approx(factors[1], rel=1e-3)


@pytest.mark.parametrize("vdd", [2.0, 2.8])
def test_stiff_clamp_keeps_the_linear_threshold(vdd):
    # A clamp that passes any current at 0.1 V keeps OTA 2 in its loop and in2 at rest, so C3 charges as in
    # linear operation and the positive half-wave is not moved.
    stage2 = channel.stage2_model(NETWORK, stage2_params(vdd, exponential_clamp(30e-9, 10)))
    assert channel.clipping_factors(stage2, [vdd / 2])[0] == pytest.approx(1.0, abs=5e-4)


def test_weak_clamp_lies_between():
    plain = channel.clipping_factors(channel.stage2_model(NETWORK, stage2_params(2.0)), [1.0])[0]
    weak = channel.clipping_factors(channel.stage2_model(NETWORK, stage2_params(2.0, exponential_clamp(0.3e-9, 90))),
                                    [1.0])[0]
    assert 1.02 < weak < plain - 0.02


def test_only_codes_that_reach_the_clamp_or_rail_move():
    vdd = 2.8
    params = dict(make_params(vdd), **stage2_params(vdd))
    linear = channel.input_thresholds(params, 660.0)
    clipped = channel.input_thresholds(params, 660.0, channel.stage2_model(NETWORK, params))
    assert clipped[(0, "start")] == linear[(0, "start")]
    assert clipped[(15, "start")] == pytest.approx(1.241 * linear[(15, "start")], rel=2e-3)
    assert clipped[(15, "end")] > linear[(15, "end")]


def test_clamp_table_reads_and_interpolates():
    clamp = exponential_clamp(30e-9, 90)
    model = channel.tabulated_clamp(channel.read_clamp_table(table_text(clamp_table(clamp))))
    assert model(0.1) == pytest.approx(30e-9, rel=1e-6)
    assert model(0.1234) == pytest.approx(clamp(0.1234), rel=1e-6)
    assert model(0.7) == pytest.approx(clamp(0.7), rel=1e-3)


def garbled_clamp_tables():
    good = clamp_table(exponential_clamp(30e-9, 90))
    text = table_text(good)
    return ["", table_text(good[:10]), text.replace("\n", " 1\n", 1), text.replace("e-0", "x-0", 1),
            text.replace("3.00000000e-08", "nan"), table_text(good[::-1]), table_text(good[:40]),
            table_text(good * [1, -1]), table_text(np.column_stack([good[:, 0], np.full(81, 1e-12)])),
            table_text(np.column_stack([good[:, 0], good[::-1, 1]]))]


@pytest.mark.parametrize("text", garbled_clamp_tables())
def test_missing_or_garbled_clamp_table_fails(text):
    with pytest.raises(channel.BenchOutputError):
        channel.read_clamp_table(text)


def test_model_without_clamp_table_fails():
    params = stage2_params(2.8)
    del params["clamp_iv"]
    with pytest.raises(channel.BenchOutputError):
        channel.stage2_model(NETWORK, params)


# NOISE

def noise_by_nodal_analysis(net, open_loop, en, temp_c, frequency):
    """Electrode-referred density by a full nodal solution with a noise current across each resistor."""
    nodes = ["e1", "rc1", "n5", "in1", "out1", "rc3", "in2", "out2"]
    index = {name: position for position, name in enumerate(nodes)}
    s = 2j * math.pi * frequency
    branches = [("source", "e1", 1 / net["rel"], "rel"), ("e1", "rc1", s * net["c1"], None),
                ("rc1", "n5", 1 / net["r1a"], "r1a"), ("n5", "0", s * net["c5"], None),
                ("n5", "in1", 1 / net["r1b"], "r1b"), ("out1", "in1", 1 / net["r2"], "r2"),
                ("out1", "rc3", s * net["c3"], None), ("rc3", "in2", 1 / net["r3"], "r3"),
                ("out2", "in2", 1 / net["r4"], "r4")]
    kcl = ["e1", "rc1", "n5", "in1", "rc3", "in2"]

    def solve(source, currents, ota_noise):
        matrix = np.zeros((8, 8), dtype=complex)
        vector = np.zeros(8, dtype=complex)
        for row, node in enumerate(kcl):
            for a, b, admittance, _ in branches:
                for here, there in ((a, b), (b, a)):
                    if here != node:
                        continue
                    matrix[row, index[node]] += admittance
                    if there == "source":
                        vector[row] += admittance * source
                    elif there != "0":
                        matrix[row, index[there]] -= admittance
            vector[row] += currents.get(node, 0)
        for row, (out, inm, noise) in enumerate((("out1", "in1", ota_noise[0]), ("out2", "in2", ota_noise[1])), 6):
            matrix[row, index[out]] = 1
            matrix[row, index[inm]] = open_loop
            vector[row] = open_loop * noise
        return np.linalg.solve(matrix, vector)[index["out2"]]

    gain = solve(1.0, {}, (0, 0))
    kt4 = 4 * channel.BOLTZMANN * (temp_c + 273.15)
    density = 0.0
    for a, b, admittance, name in branches:
        if name is None:
            continue
        currents = {}
        if a != "source":
            currents[a] = -1.0
        currents[b] = currents.get(b, 0) + 1.0
        density += abs(solve(0.0, currents, (0, 0))) ** 2 * kt4 / net[name]
    density += abs(solve(0.0, {}, (1.0, 0))) ** 2 * en**2 + abs(solve(0.0, {}, (0, 1.0))) ** 2 * en**2
    return density / abs(gain) ** 2


@pytest.mark.parametrize("frequency", [70.0, 120.0, 200.0])
def test_noise_density_matches_nodal_analysis(frequency):
    en = 60e-9
    spectrum = np.array([[1.0, en], [1e5, en]])
    open_loop = channel.constant_gain(-2000j)
    model = channel.input_noise_density(NETWORK, open_loop, open_loop, spectrum, 37.0, np.array([frequency]))[0]
    expected = noise_by_nodal_analysis(NETWORK, -2000j, en, 37.0, frequency)
    assert model == pytest.approx(expected, rel=1e-6)


def test_band_noise_known_answer():
    # The source resistors alone give 4kT(R_el + R1a) over 130 Hz at 27 C, 0.570 uVrms.
    source_only = math.sqrt(channel.thermal_density(NETWORK["rel"] + NETWORK["r1a"], 27.0) * 130)
    assert source_only == pytest.approx(0.570e-6, rel=0.01)
    en = 60e-9
    spectrum = np.array([[1.0, en], [1e5, en]])
    frequency = np.linspace(70, 200, 131)
    density = [noise_by_nodal_analysis(NETWORK, 1e9, en, 27.0, f) for f in frequency]
    expected = math.sqrt(np.trapezoid(density, frequency))
    assert channel.band_noise(NETWORK, IDEAL, IDEAL, spectrum, 27.0) == pytest.approx(expected, rel=0.002)
    assert expected > 1.5 * source_only


# BENCH OUTPUT

def test_figures_read():
    text = "a = 1.5\nnoise\nb          =  -2.0e-03 at=  5.5e-02\n"
    assert channel.read_figures(text, ["a", "b"]) == {"a": 1.5, "b": -2e-3}


@pytest.mark.parametrize("text", ["a = 1\n", "a = 1\nb = failed\n", "a = 1\nb = nan\n", "a = 1\nb = 2\nb = 3\n",
                                  "a = 1\nb = 1.2.3\n", ""])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(channel.BenchOutputError):
        channel.read_figures(text, ["a", "b"])


@pytest.mark.parametrize("text", ["", "1 2 3 4\n" * 3, "1 2 1 x\n" * 60,
                                  "".join(f"{f} 1 {f * 2} 1\n" for f in np.logspace(-1, 5, 60)),
                                  "".join(f"{f} 1 {f} 1\n" for f in np.logspace(1, 3, 60))])
def test_garbled_gain_table_fails(text):
    with pytest.raises(channel.BenchOutputError):
        channel.read_gain_table(text)


@pytest.mark.parametrize("text", ["", "10 1e-8\n" * 3, "".join(f"{f} -1e-8\n" for f in range(1, 20)),
                                  "".join(f"{f} 1e-8 3\n" for f in range(1, 20))])
def test_garbled_spectrum_fails(text):
    with pytest.raises(channel.BenchOutputError):
        channel.read_spectrum(text)


def test_range_check():
    assert channel.check_range("x", 1.0, 0, 2) == 1.0
    with pytest.raises(channel.BenchOutputError):
        channel.check_range("x", 1e3, 0, 2.8)


# THE COMMAND

FAKE_NGSPICE = """#!/bin/sh
# Stands in for ngspice: prints an operating point with one figure garbled.
echo "out2_rest_uv = failed"
"""


def fake_signoff(tmp_path, script, **extra):
    """The environment of a signoff command bench at 2.8 V, with script standing in for ngspice on PATH."""
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(script)
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text(".param vdd=2.8\n")
    (tmp_path / "cells.spice").write_text("\n")
    return dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"),
                SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                SIGNOFF_VDD="2.8", SIGNOFF_TEMP="27", SIGNOFF_VDDL="1.8", SIGNOFF_SEED="", **extra)


def test_command_fails_on_garbled_output(tmp_path):
    env = fake_signoff(tmp_path, FAKE_NGSPICE)
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py"), "model"], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "threshold_error_ratio" not in result.stdout


def test_command_fails_without_signoff():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py"), "model"], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0


FAKE_DECKS = """#!/bin/sh
# Stands in for ngspice: prints each block deck's figures and copies its tables from the fixtures.
case "$2" in
  stages.sp) echo "out2_rest_uv = -25"; cp "$FIXTURES/ota1_gain.txt" "$FIXTURES/ota2_gain.txt" . ;;
  ota_noise.sp) cp "$FIXTURES/ota_noise.txt" . ;;
  dac.sp) cat "$FIXTURES/dac.out" ;;
  comparator.sp) cat "$FIXTURES/comparator.out" ;;
  clamp.sp) cat "$FIXTURES/clamp.out"; if [ -f "$FIXTURES/clamp_iv.txt" ]; then cp "$FIXTURES/clamp_iv.txt" .; fi ;;
esac
"""


def fake_model_run(tmp_path, clamp_text):
    """bench.py model with every block deck replaced by fixed figures and tables, ideal at 2.8 V."""
    fixtures = tmp_path / "fixtures"
    fixtures.mkdir()
    frequency = np.logspace(-1, 5, 121)
    gain = 1e5 / (1 + 1j * frequency / 0.5)
    for ota in ("ota1", "ota2"):
        (fixtures / f"{ota}_gain.txt").write_text(
            "".join(f"{f:.8e} {g.real:.8e} {f:.8e} {g.imag:.8e}\n" for f, g in zip(frequency, gain)))
    (fixtures / "ota_noise.txt").write_text("".join(f"{f:.6e} 6e-08\n" for f in np.logspace(1, 4, 61)))
    (fixtures / "dac.out").write_text("".join(f"step_{c} = {(c + 1) * 2.8 / 32}\nstep_end_{c} = {(c + 1) * 2.8 / 32}\n"
                                              for c in range(16)))
    (fixtures / "comparator.out").write_text("".join(f"offset_{c} = 0\n" for c in range(16)))
    (fixtures / "clamp.out").write_text("out2_low = 0.006\nout2_high = 2.79\n")
    if clamp_text is not None:
        (fixtures / "clamp_iv.txt").write_text(clamp_text)
    env = fake_signoff(tmp_path, FAKE_DECKS, FIXTURES=str(fixtures))
    return subprocess.run([sys.executable, str(ROOT / "model" / "bench.py"), "model"], env=env,
                          capture_output=True, text=True)


def test_command_carries_the_clamp(tmp_path):
    table = clamp_table(exponential_clamp(30e-9, 90))
    result = fake_model_run(tmp_path, table_text(table))
    assert result.returncode == 0, result.stderr
    figures = channel.read_figures(result.stdout, ["code15_threshold_uv", "code15_clip_factor", "out2_low_mv",
                                                   "gain_120"])
    assert figures["code15_clip_factor"] == pytest.approx(1.0, abs=2e-3)
    assert figures["out2_low_mv"] == pytest.approx(6.0)
    # 1.4 V of VTH - VREST plus the 25 uV by which out2 rests low
    assert figures["code15_threshold_uv"] == pytest.approx(1.400025 / figures["gain_120"] * 1e6, rel=2e-3)
    record = json.loads((tmp_path / "run" / "model.json").read_text())
    assert record["thresholds_uv"]["15 start"] == pytest.approx(figures["code15_threshold_uv"], rel=1e-5)
    assert set(record["thresholds_uv"]) == set(record["linear_uv"]) == {f"{c} {w}" for c in range(16)
                                                                         for w in ("start", "end")}


@pytest.mark.parametrize("clamp_text", [None, "", "0 1e-9\n" * 40])
def test_command_fails_on_missing_or_garbled_clamp_table(tmp_path, clamp_text):
    result = fake_model_run(tmp_path, clamp_text)
    assert result.returncode != 0
    assert "clamp" in result.stderr
    assert "threshold_error_ratio" not in result.stdout
