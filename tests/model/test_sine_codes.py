import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import channel  # noqa: E402
import sine_codes  # noqa: E402

VDDL = 1.8


def figures(low, high, ratio=1.0, ready=1.8):
    return {"ready_at": ready, "seen_low": low, "seen_high": high, "swing_ratio": ratio}


def test_held_bracket():
    low, high, missed, swing = sine_codes.judge(figures(0.0, 1.8), 100e-6, VDDL)
    assert (low, high, missed) == (False, True, False)
    assert swing == pytest.approx(90e-6)


@pytest.mark.parametrize("low, high", [(1.8, 1.8), (0.0, 0.0), (1.8, 0.0)])
def test_failed_brackets(low, high):
    assert sine_codes.judge(figures(low, high), 100e-6, VDDL)[2]


def test_swing_threshold_scales_with_ratio():
    # out2 reached 0.8 of the swing that VTH needs in the 0.9 burst, so the threshold is 0.9 / 0.8 of the model's.
    swing = sine_codes.judge(figures(0.0, 1.8, ratio=1.25), 200e-6, VDDL)[3]
    assert swing == pytest.approx(225e-6)
    assert sine_codes.judge(figures(0.0, 1.8, ratio=0.8), 200e-6, VDDL)[3] == pytest.approx(144e-6)


@pytest.mark.parametrize("ratio", [-1.0, 0.2, 5.0])
def test_garbled_swing_ratio_fails(ratio):
    with pytest.raises(channel.BenchOutputError):
        sine_codes.judge(figures(0.0, 1.8, ratio=ratio), 100e-6, VDDL)


def test_no_ready_fails():
    with pytest.raises(channel.BenchOutputError):
        sine_codes.judge(figures(0.0, 1.8, ready=0.0), 100e-6, VDDL)


def test_missing_figure_fails():
    with pytest.raises(channel.BenchOutputError):
        channel.read_figures("ready_at = 1.8\nseen_low = 0\n", ["ready_at", "seen_low", "seen_high", "swing_ratio"])


def test_envelope_holds_each_amplitude():
    line = sine_codes.envelope(1e-4, 2e-4)
    values = [float(field) for field in line.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[0::2], values[1::2]))
    assert (22e-3, 1e-4) in points and (50e-3, 1e-4) in points
    assert (70e-3, 2e-4) in points and (98e-3, 2e-4) in points
    assert points[0] == (0, 0) and points[-1][1] == 0
