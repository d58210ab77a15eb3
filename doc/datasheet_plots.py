"""Writes the datasheet's plots into doc/images from the waveforms of a signoff run.

Run with `python3 doc/datasheet_plots.py [RUN]` after `signoff run signoff/batchopexg.toml`;
RUN defaults to build/signoff/batchopexg/spec. Needs matplotlib (requirements-doc.txt).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from batchopexg import measure, model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
IMAGES = ROOT / "doc" / "images"
CHOP_FREQUENCY = 50e3


def startup(run):
    data = measure.read_table(run / "startup" / "tt" / "startup.dat", ["time", "late", "tied"])
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot(data["time"] * 1e6, data["tied"] * 1e3, label="EN tied high")
    axes.plot(data["time"] * 1e6, data["late"] * 1e3, label="EN rising at 50 us")
    axes.axhspan(236.0, 264.8, color="0.9", label="39.5 to 40.5 dB")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title("Start-up with 2.5 mV in, tt", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, "startup.png")


def gain(run):
    figure, axes = plt.subplots(figsize=(5, 3))
    frequency = np.logspace(-1, 4, 200)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        parameters = model.load(run / "model" / corner / "model_parameters.json")
        axes.semilogx(frequency, [model.db(model.gain(parameters, f)) for f in frequency], label=corner)
    axes.axhspan(39.5, 40.5, color="0.9", label="39.5 to 40.5 dB")
    axes.axvline(1e3, color="0.6", linewidth=0.8)
    axes.set_ylim(36, 41)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Closed-loop gain, model with block parameters", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, "gain.png")


def noise(run, corner):
    data = measure.read_table(run / "noise" / corner / "noise.dat", ["frequency", "density"])
    floor = measure.harmonic_noise(data["frequency"], data["density"], CHOP_FREQUENCY)
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.loglog(data["frequency"], data["density"] * 1e9, label="unchopped loop, input-referred")
    axes.axhline(floor * 1e9, color="C1", linestyle="--", label=f"chopped floor (estimate) {floor * 1e9:.1f} nV/rtHz")
    for harmonic in (1, 3, 5, 7, 9, 11, 13, 15):
        axes.axvline(harmonic * CHOP_FREQUENCY, color="0.85", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise (nV/rtHz)")
    axes.set_title(f"Input noise at {corner}", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, f"noise_{corner}.png")


def save(figure, name):
    IMAGES.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(IMAGES / name, dpi=100)
    plt.close(figure)
    print(IMAGES / name)


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "batchopexg" / "spec"
    gain(run)
    startup(run)
    noise(run, "ss_hot")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
