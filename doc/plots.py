"""Plots of the model and loop benches, from the JSON records they write in their run folders."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SIZE = (6.4, 4.0)
DPI = 110
TOLERANCE_PS = 100


def load(path):
    record = json.loads(Path(path).read_text())
    for key in ("corner", "figures"):
        if key not in record:
            raise ValueError(f"{path} has no {key!r}: not a model or loop bench record")
    return record


def tuning(records, out):
    figure, axes = plt.subplots(1, len(records), figsize=(max(SIZE[0], 3.2 * len(records)), SIZE[1]), sharey=True, squeeze=False)
    for axis, record in zip(axes[0], records):
        curves = record.get("curves")
        if not curves:
            raise ValueError(f"the record of {record['corner']} holds no tuning curves")
        for band, curve in sorted(curves.items(), key=lambda item: int(item[0])):
            axis.plot(curve["volts"], np.array(curve["frequency_hz"]) / 1e6, marker=".", linewidth=0.8,
                      color=plt.cm.viridis(int(band) / 15), label=f"{band}" if int(band) % 5 == 0 else None)
        for limit in (550, 800):
            axis.axhline(limit, color="grey", linestyle="--", linewidth=0.7)
        axis.set_title(record["corner"], fontsize=9)
        axis.set_xlabel("VREG (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("ring frequency (MHz)")
    axes[0][0].legend(title="band", fontsize=7, title_fontsize=7)
    figure.suptitle("Tuning curves of every band between VCAL low and high (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def phase_noise(records, out):
    noisy = [record for record in records if "noise" in record]
    if not noisy:
        raise ValueError("no record holds the noise estimate")
    worst = max(noisy, key=lambda record: record["noise"]["rj_ps"])
    noise = worst["noise"]
    frequency = np.array(noise["frequency_hz"])
    figure, axis = plt.subplots(figsize=SIZE)
    total = np.zeros(frequency.size)
    for name, density in noise["spectra"].items():
        density = np.array(density)
        total += density
        axis.semilogx(frequency, 10 * np.log10(density / 2), linewidth=0.9,
                      label=f"{name} ({noise['jitter_ps'][name]:.2f} ps)")
    axis.semilogx(frequency, 10 * np.log10(total / 2), color="black", linewidth=1.4, label=f"total ({noise['rj_ps']:.2f} ps)")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Output phase noise by source, N = {noise['n']}, {worst['corner']}\n"
                   "model estimate from device noise, reference left out", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def settling(record, out):
    model_step, transistor_step = record.get("model_step"), record.get("transistor_step")
    if not model_step or not transistor_step:
        raise ValueError(f"the record of {record['corner']} lacks the model's or the transistors' phase step")
    figure, axis = plt.subplots(figsize=SIZE)
    for step, label in ((transistor_step, "transistors (settling run)"), (model_step, "model")):
        axis.plot(np.array(step["times_s"]) * 1e6, np.array(step["errors_s"]) * 1e12, marker=".", markersize=3,
                  linewidth=0.9, label=f"{label}, settled at {step['settle_s'] * 1e6:.2f} us")
    for level in (-TOLERANCE_PS, TOLERANCE_PS):
        axis.axhline(level, color="grey", linestyle="--", linewidth=0.7)
    axis.set_xlabel("time from the step (us)")
    axis.set_ylabel("phase error FB - REFD (ps)")
    axis.set_title(f"Settling of a 1 ns phase step, {record['corner']}, N = {model_step['n']}", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--model", nargs="+", default=[], help="model.json of each corner")
    parser.add_argument("--loop", help="loop.json of one corner")
    parser.add_argument("--out", default="build/plots", help="folder for the PNGs")
    args = parser.parse_args(argv)
    if not args.model and not args.loop:
        parser.error("give --model records, a --loop record or both")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    if args.model:
        records = [load(path) for path in args.model]
        tuning(records, out / "tuning.png")
        phase_noise(records, out / "phase_noise.png")
        written += ["tuning.png", "phase_noise.png"]
    if args.loop:
        settling(load(args.loop), out / "settling.png")
        written.append("settling.png")
    for name in written:
        print(out / name)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, FileNotFoundError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        sys.exit(1)
