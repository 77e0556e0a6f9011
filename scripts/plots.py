"""Draws the datasheet's curves from runs at the typical corner, and the model at every corner.

It reruns the deck that `signoff sim` assembled for the noise, channel and wake benches, with ngspice writing the
waveforms, runs the model bench at each corner and the staircase of standard triangles at codes 0, 7 and 15, and
writes doc/img/gain.png, channel.png, wake.png and threshold.png. Run it with `make plots`.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/swellsense.toml"
LONG = "long/swellsense_long.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
sys.path.insert(0, str(ROOT / "model"))
import channel as model  # noqa: E402
from bench import from_plain  # noqa: E402


def assembled(bench):
    """The run folder of a fresh `signoff sim` of the bench at tt."""
    out = ROOT / "build" / "plots" / bench
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "-j", "1", "--out", str(out)],
                   cwd=ROOT, check=True)
    return out


def command_runs(runs):
    """Runs command benches in parallel, (config, bench, corner) each; returns each run's folder."""
    jobs = []
    for config, bench, corner in runs:
        out = ROOT / "build" / "plots" / f"{bench}.{corner}"
        jobs.append((subprocess.Popen(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out",
                                       str(out)], cwd=ROOT), out / "spec" / bench / corner))
    for job, _ in jobs:
        if job.wait() != 0:
            raise SystemExit(f"signoff sim failed: {job.args}")
    return [folder for _, folder in jobs]


def load(path):
    if not path.exists():
        raise SystemExit(f"no record at {path}")
    return json.loads(path.read_text())


def model_gain(record, frequency):
    net = model.read_network((ROOT / "benches" / "network.inc").read_text())
    params = from_plain(record["params"])
    ota1 = model.tabulated_gain(params["ota1_gain"])
    ota2 = model.tabulated_gain(params["ota2_gain"])
    return np.abs(model.channel_gain(net, ota1, ota2, frequency))


def rerun(out, bench, edit):
    """Run the assembled deck again after edit(text), in a folder of its own; returns that folder."""
    run = out / "spec" / bench / "tt"
    work = out / "plot"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    for item in run.iterdir():
        if item.name.startswith("cosim"):
            (work / item.name).symlink_to(item.resolve())
    shutil.copy(run / "cells.spice", work)
    init = (out / "spice" / ".spiceinit").read_text() + "set filetype=ascii\n"
    (work / ".spiceinit").write_text(init)
    (work / "run.sp").write_text(edit((run / "run.sp").read_text()))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work))
    subprocess.run(["ngspice", "-b", "run.sp", "-r", "out.raw"], cwd=work, env=environment, check=True,
                   stdout=subprocess.DEVNULL)
    return work


def read_raw(path):
    """{vector name: list of values} of an ascii rawfile with real values."""
    lines = Path(path).read_text().split("\n")
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1] for k in range(count)]
    numbers = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    return {name: numbers[k::count] for k, name in enumerate(names)}


def channel():
    work = rerun(assembled("channel"), "channel",
                 lambda text: re.sub(r"(?m)^\.save .*$", ".save v(out2) v(xchan.vth) v(xchan.vrest2) v(detect) v(source)", text))
    waves = read_raw(work / "out.raw")
    time = [t * 1e3 for t in waves["time"]]
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(8, 6))
    top.plot(time, [v * 1e3 for v in waves["v(source)"]], lw=0.8)
    top.set_ylabel("electrode (mV)")
    middle.plot(time, waves["v(out2)"], lw=0.8, label="out2")
    middle.plot(time, waves["v(xchan.vth)"], lw=0.8, label="VTH")
    middle.plot(time, waves["v(xchan.vrest2)"], lw=0.8, label="VREST2")
    middle.set_ylabel("V")
    middle.legend(loc="upper left", fontsize=8)
    bottom.plot(time, waves["v(detect)"], lw=0.8)
    bottom.set_ylabel("detect (V)")
    bottom.set_xlabel("time (ms)")
    top.set_title("Channel bench at tt: code 0, then code 15 after a power-down")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / "channel.png", dpi=80)


def gain(model_tt):
    work = rerun(assembled("noise"), "noise", lambda text: text.replace(".endc", "wrdata gain.txt gain\n.endc"))
    pairs = [line.split() for line in (work / "gain.txt").read_text().split("\n") if line.strip()]
    frequency = np.array([float(pair[0]) for pair in pairs])
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.loglog(frequency, [float(pair[1]) for pair in pairs], label="transistors, .ac")
    axis.loglog(frequency, model_gain(model_tt, frequency), "--", label="model")
    axis.legend(fontsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|out2 / electrode|")
    axis.set_title("Channel gain at tt, both OTAs in the external network")
    axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / "gain.png", dpi=80)


def wake():
    names = "v(xchan.vrest1) v(xchan.vrest2) v(out1) v(out2) v(hold) v(recharge) v(ready)"
    work = rerun(assembled("wake"), "wake", lambda text: re.sub(r"(?m)^\.save .*$", f".save {names}", text))
    draw_wake(read_raw(work / "out.raw"))


def draw_wake(waves, release=1.11):
    """Each OTA output against its own rest plate from the release of pd, with the sequencer's hold, recharge and ready."""
    keep = [k for k, t in enumerate(waves["time"]) if release - 1e-3 <= t]
    time = [(waves["time"][k] - release) * 1e3 for k in keep]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), gridspec_kw={"height_ratios": [3, 1]})
    for name, rest, label in (("v(out1)", "v(xchan.vrest1)", "out1 - VREST1"), ("v(out2)", "v(xchan.vrest2)", "out2 - VREST2")):
        top.plot(time, [(waves[name][k] - waves[rest][k]) * 1e3 for k in keep], lw=0.8, label=label)
    for level in (-5, 5):
        top.axhline(level, color="k", ls=":", lw=0.8)
    top.set_ylim(-20, 20)
    top.set_ylabel("mV")
    top.legend(loc="upper right", fontsize=8)
    for offset, name in enumerate(("v(hold)", "v(recharge)", "v(ready)")):
        bottom.plot(time, [waves[name][k] / max(waves[name]) + 1.2 * offset for k in keep], lw=0.8)
    bottom.set_yticks([0.5, 1.7, 2.9], ["hold", "recharge", "ready"])
    bottom.set_xlabel("time from the release of pd (ms)")
    top.set_title("Wake-up at tt after one second of activity (wake bench); dotted: 5 mV from rest")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / "wake.png", dpi=80)


def threshold(models, staircases):
    figure, axis = plt.subplots(figsize=(7, 4.5))
    codes = list(model.CODES)
    for corner in CORNERS:
        record = models[corner]
        axis.plot(codes, [record["thresholds_uv"][f"{code} start"] for code in codes], marker=".", lw=0.8,
                  label=f"model, 120 Hz sine, {corner} ({record['vdd']} V)")
    for vdd in (2.8, 2.0):
        axis.plot(codes, [model.ideal_threshold(code, vdd) * 1e6 for code in codes], "k:", lw=0.8)
    axis.plot(codes, models["tt"]["triangle_uv"], "--", lw=0.8, label="model, standard triangle, tt")
    points = [(item["code"], item["measured_uv"]) for item in staircases if item["measured_uv"] is not None]
    axis.plot([p[0] for p in points], [p[1] for p in points], "ko", label="transistors, standard triangle, tt")
    axis.set_xlabel("code c")
    axis.set_ylabel("input threshold (uV)")
    axis.set_title("Input threshold against code (dotted: (c+1) VDD/(32 x 660) at 2.8 and 2.0 V)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / "threshold.png", dpi=80)


if __name__ == "__main__":
    (ROOT / "doc" / "img").mkdir(parents=True, exist_ok=True)
    folders = command_runs([(CONFIG, "model", corner) for corner in CORNERS]
                           + [(CONFIG, "agreement", "tt"), (LONG, "staircase_code7", "tt"),
                              (LONG, "staircase_code15", "tt")])
    models = {corner: load(folder / "model.json") for corner, folder in zip(CORNERS, folders)}
    staircases = [load(folder / "agreement.json") for folder in folders[3:]]
    gain(models["tt"])
    threshold(models, staircases)
    wake()
    channel()
    sys.exit(0)
