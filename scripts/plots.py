"""Draws the datasheet's curves from the channel and noise benches at the typical corner.

It reruns the deck that `signoff sim` assembled for each bench, with ngspice writing the waveforms, and writes
doc/img/channel.png and doc/img/gain.png. Run it with `make plots`.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/swellsense.toml"


def assembled(bench):
    """The run folder of a fresh `signoff sim` of the bench at tt."""
    out = ROOT / "build" / "plots" / bench
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", "1", "--out", str(out)], cwd=ROOT, check=True)
    return out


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
                 lambda text: re.sub(r"(?m)^\.save .*$", ".save v(out2) v(xchan.vth) v(xchan.vrest) v(detect) v(source)", text))
    waves = read_raw(work / "out.raw")
    time = [t * 1e3 for t in waves["time"]]
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(8, 6))
    top.plot(time, [v * 1e3 for v in waves["v(source)"]], lw=0.8)
    top.set_ylabel("electrode (mV)")
    middle.plot(time, waves["v(out2)"], lw=0.8, label="out2")
    middle.plot(time, waves["v(xchan.vth)"], lw=0.8, label="VTH")
    middle.plot(time, waves["v(xchan.vrest)"], lw=0.8, label="VREST")
    middle.set_ylabel("V")
    middle.legend(loc="upper left", fontsize=8)
    bottom.plot(time, waves["v(detect)"], lw=0.8)
    bottom.set_ylabel("detect (V)")
    bottom.set_xlabel("time (ms)")
    top.set_title("Channel bench at tt: code 0, then code 15 after a power-down")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / "channel.png", dpi=80)


def gain():
    work = rerun(assembled("noise"), "noise", lambda text: text.replace(".endc", "wrdata gain.txt gain\n.endc"))
    pairs = [line.split() for line in (work / "gain.txt").read_text().split("\n") if line.strip()]
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.loglog([float(pair[0]) for pair in pairs], [float(pair[1]) for pair in pairs])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|out2 / electrode|")
    axis.set_title("Channel gain at tt, both OTAs in the external network")
    axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "img" / "gain.png", dpi=80)


if __name__ == "__main__":
    (ROOT / "doc" / "img").mkdir(parents=True, exist_ok=True)
    gain()
    channel()
    sys.exit(0)
