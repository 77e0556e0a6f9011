"""Whole-circuit 120 Hz sine bursts at 0.9 and 1.1 of the model's threshold, at codes 0, 7, 12 and 15.

    python3 model/sine_codes.py

A signoff command bench, like model/bench.py: it runs the model's block decks at the corner, then one whole-circuit
deck for each code, and prints for each code whether each burst raised detect, the threshold that out2's swing in
the first burst gives, and the count of failed brackets. A bracket fails when the burst at 0.9 is detected or the
burst at 1.1 is not.
"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import channel  # noqa: E402

CODES = (0, 7, 12, 15)
RATIOS = (0.9, 1.1)


def envelope(low, high):
    """The burst envelope: 10 ms rise, 28 ms hold and 5 ms fall, from 12 ms and from 60 ms."""
    points = [(0, 0), (12e-3, 0), (22e-3, low), (50e-3, low), (55e-3, 0),
              (60e-3, 0), (70e-3, high), (98e-3, high), (103e-3, 0)]
    return "venvelope envelope 0 pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def judge(figures, threshold, vddl):
    """Whether each burst raised detect, whether the bracket failed, and the threshold from out2's swing in the 0.9 burst.

    swing_ratio is (VTH - out2 rest) / (out2 peak - out2 rest) in the first burst, so the first burst's amplitude
    times it is the amplitude at which out2 would reach VTH.
    """
    channel.check_range("swing_ratio", figures["swing_ratio"], 0.5, 2.0)
    if figures["ready_at"] < vddl / 2:
        raise channel.BenchOutputError("ready had not risen when the first burst began")
    low = figures["seen_low"] > vddl / 2
    high = figures["seen_high"] > vddl / 2
    return low, high, low or not high, RATIOS[0] * threshold * figures["swing_ratio"]


def compose_burst(header, netlist, code, threshold):
    if not (bench.ROOT / "build" / "rtl" / "sequencer.vvp").exists():
        raise SystemExit("the sequencer is not built: run make rtl")
    codes = "\n".join(f"vc{bit} c{bit} 0 {{{(code >> bit) & 1}*vddl}}" for bit in range(4))
    return bench.compose(bench.DECKS / "sine_burst.sp", header, netlist, 6,
                         fill=[("* CODE SOURCES", codes),
                               ("* BURST ENVELOPE", envelope(RATIOS[0] * threshold, RATIOS[1] * threshold))])


def main():
    if len(sys.argv) != 1:
        raise SystemExit(__doc__)
    folder = Path(bench.environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(bench.environment("SIGNOFF_VDD"))
    temp = float(bench.environment("SIGNOFF_TEMP"))
    vddl = float(bench.environment("SIGNOFF_VDDL"))
    header = Path(bench.environment("SIGNOFF_HEADER"))
    netlist = Path(bench.environment("SIGNOFF_NETLIST"))

    # MODEL
    try:
        net = channel.read_network(bench.NETWORK.read_text())
        params = bench.block_parameters(folder, vdd)
        thresholds = channel.evaluate(net, params, vdd, temp)["thresholds"]
    except channel.BenchOutputError as error:
        raise SystemExit(f"sine_codes: {error}") from None

    # BURSTS
    # One deck for each code, one after another: signoff gives this command one core, so one ngspice runs at a time.
    outputs = {code: bench.run_deck(f"burst{code}", compose_burst(header, netlist, code, thresholds[(code, "start")]),
                                    folder, 30)
               for code in CODES}

    failed = 0
    record = {}
    for code in CODES:
        threshold = thresholds[(code, "start")]
        try:
            figures = channel.read_figures(outputs[code], ["ready_at", "seen_low", "seen_high", "out2_low", "out2_high",
                                                           "swing_ratio"])
            low, high, missed, swing = judge(figures, threshold, vddl)
        except channel.BenchOutputError as error:
            raise SystemExit(f"sine_codes, code {code}: {error}") from None
        failed += missed
        record[code] = {"model_uv": threshold * 1e6, "swing_uv": swing * 1e6, "tripped_at_0.9": low,
                        "tripped_at_1.1": high, "out2_peak_0.9": figures["out2_low"],
                        "out2_peak_1.1": figures["out2_high"]}
        print(f"code{code}_model_uv = {threshold * 1e6:.5g}")
        print(f"code{code}_swing_uv = {swing * 1e6:.5g}")
        print(f"code{code}_tripped_low = {int(low)}")
        print(f"code{code}_tripped_high = {int(high)}")
    (folder / "sine_codes.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"failed_brackets = {failed}")


if __name__ == "__main__":
    main()
