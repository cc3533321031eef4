#!/usr/bin/env python3
"""Writes the tuning curves, the loop bench's lock plot, the whole loop's lock transient and the phase noise by
source at tt.

Run `make osc`, `make loop` and the model bench (or the whole signoff run) and `make whole-loop` first;
`make plots` then calls this script.
"""
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff"
MEASURE = ROOT / "tools" / "build" / "measure"
MODEL = ROOT / "model" / "build" / "octaphase_model"
HERE = Path(__file__).resolve().parent


def run_file(bench, name):
    """The file from `signoff sim` of the bench at tt, or else from the last whole `signoff run`."""
    for folder in (RUNS / f"octaphase.sim.{bench}" / "spec", RUNS / "octaphase" / "spec"):
        if (folder / bench / "tt" / name).exists():
            return folder / bench / "tt" / name
    return None


def tuning():
    table = run_file("osc", "osc_bands.txt")
    if table is None:
        return "osc_bands.txt of an osc run at tt"
    header = table.read_text().splitlines()[0]
    vtune = [float(word) for word in header.split("vtune", 1)[1].split()[:3]]
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for line in table.read_text().splitlines()[1:]:
        band, *frequencies = line.split()
        axis.plot(vtune, [float(f) / 1e9 for f in frequencies], marker=".", linewidth=1)
    axis.axhspan(3.5, 4.5, color="0.9", zorder=0)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title("Tuning curves of bands 0 to 15, tt, schematic (osc bench)")
    figure.tight_layout()
    figure.savefig(HERE / "tuning_tt.png")
    return None


def error_and_vctrl(waves):
    """The PFD error at every reference edge, and vctrl at every twentieth time point, of a core run."""
    table = subprocess.run([str(MEASURE), "phase-error", str(waves), "--ref", "v(ref)", "--fb", "v(fb)", "--level",
                            "0.35", "--table"], check=True, stdout=subprocess.PIPE, text=True).stdout
    rows = [tuple(map(float, line.split())) for line in table.splitlines() if line.strip()]
    times, vctrl = [], []
    with open(waves) as stream:
        names = stream.readline().split()
        column = names.index("v(xcore.xcontrol.vctrl)")
        for number, line in enumerate(stream):
            if number % 20 == 0:
                fields = line.split()
                times.append(float(fields[0]) * 1e9)
                vctrl.append(float(fields[column]) * 1e3)
    return rows, times, vctrl


def error_plot(waves, title, name):
    """PFD error over vctrl of a core run."""
    rows, times, vctrl = error_and_vctrl(waves)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    top.plot([t * 1e9 for t, _ in rows], [e * 1e12 for _, e in rows], marker=".", linewidth=1)
    top.set_ylabel("PFD error, fb - ref (ps)")
    top.set_title(title, fontsize=9)
    bottom.plot(times, vctrl, linewidth=1)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(HERE / name)


def lock():
    waves = run_file("loop", "in_lock.txt")
    transistors = run_file("loop", "step_transistor.txt")
    model = run_file("loop", "step_model.txt")
    if waves is None or transistors is None or model is None:
        return "in_lock.txt, step_transistor.txt and step_model.txt of a loop run at tt"
    rows, times, vctrl = error_and_vctrl(waves)
    responses = {label: [tuple(map(float, line.split()[:2])) for line in path.read_text().splitlines() if line.strip()]
                 for label, path in (("transistors", transistors), ("loop model", model))}
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 6.5), dpi=100)
    top.plot([t * 1e9 for t, _ in rows], [e * 1e12 for _, e in rows], marker=".", linewidth=1)
    top.set_ylabel("PFD error (ps)")
    top.set_title("Transistor core at tt: pump start, then a 25 ps reference step (loop bench)", fontsize=9)
    for (label, points), marker in zip(responses.items(), (".", "x")):
        middle.plot([t * 1e9 for t, _ in points], [e * 1e12 for _, e in points], marker=marker, linewidth=1,
                    label=label)
    middle.set_ylabel("step response (ps)")
    middle.legend(fontsize=8)
    bottom.plot(times, vctrl, linewidth=1)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(HERE / "lock_tt.png")
    return None


def whole():
    waves = RUNS / "wholeloop_tt" / "spec" / "wholeloop" / "tt" / "whole.txt"
    if not waves.exists():
        return "whole.txt of make whole-loop at tt"
    error_plot(waves, "Whole loop on transistors at tt, from the preset (make whole-loop)", "whole_lock_tt.png")
    return None

def phase_noise():
    params = run_file("model", "model_params.txt")
    if params is None:
        return "model_params.txt and the noise files of a model run at tt"
    sources = sorted(params.parent.glob("noise_*.txt"))
    table = subprocess.run([str(MODEL), "phase-noise", str(params), *map(str, sources)], check=True,
                           stdout=subprocess.PIPE, text=True).stdout.splitlines()
    names = table[0].split()[1:]
    rows = [list(map(float, line.split())) for line in table[1:] if line.strip()]
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for column, name in enumerate(names[1:], start=1):
        axis.semilogx([row[0] for row in rows], [row[column] for row in rows],
                      linewidth=2 if name == "total" else 1, label=name)
    axis.set_xlabel("offset from 4 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Phase noise by source at tt, estimate (model bench)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(HERE / "phase_noise_tt.png")
    return None


if __name__ == "__main__":
    missing = [what for what in (tuning(), lock(), whole(), phase_noise()) if what]
    if missing:
        sys.exit("not plotted, for want of " + " and ".join(missing))
