"""Datasheet plots in doc/ from the logs of the last sign-off run of satref."""

import re
from pathlib import Path

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches import startup  # noqa: E402
from satref import ngspice, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "satref" / "spec"
OUT = ROOT / "doc"
CORNERS = {"tt": "tt, 1.2 V", "slow": "ss, 1.1 V", "fast": "ff, 1.32 V", "slow_hot": "ss bcs, 1.1 V"}
TEMPERATURE_LINE = re.compile(r"^#\s*([+-]?\d+) C\s+([\d.]+) mV$", re.MULTILINE)
MODEL_LINE = re.compile(r"^#\s*([+-]?\d+) C" + r"\s+([\d.]+)" * 6 + r"$", re.MULTILINE)
STARTUP_PROBES = ["time"] + startup.PROBES


def log_text(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run signoff run signoff/satref.toml first")
    return path.read_text()


def temperature_sweep(corner):
    text = log_text(RUN / "tc" / corner / "command.log")
    points = [(int(temp), float(value)) for temp, value in TEMPERATURE_LINE.findall(text)]
    if len(points) < 2:
        raise ValueError(f"the tc log of corner {corner} holds no temperature sweep")
    code = int(ngspice.read_figures(text, ["code"])["code"])
    return code, points


def model_sweep(corner):
    """Temperatures and the model's VREF from the model bench's table."""
    rows = MODEL_LINE.findall(log_text(RUN / "model" / corner / "command.log"))
    if len(rows) < 2:
        raise ValueError(f"the model log of corner {corner} holds no table")
    return [int(row[0]) for row in rows], [float(row[5]) for row in rows]


def untrimmed_outputs(corner):
    logs = sorted((RUN / "untrimmed").glob(f"{corner}_temp_27_vdd_1.1_sample_*/run.log"))
    if not logs:
        raise FileNotFoundError(f"no untrimmed sample runs of corner {corner} under {RUN}")
    return [ngspice.read_figures(log.read_text(), ["vout_mv"])["vout_mv"] for log in logs]


def curve(path):
    table = np.loadtxt(log_text(path).splitlines(), ndmin=2)
    if table.shape[0] < 2 or table.shape[1] < 2:
        raise ValueError(f"{path} holds no curve")
    return table[:, 0], table[:, 1]


def largest_figure(bench, figure):
    """Largest value of a printed figure over a bench's runs, with that run's folder."""
    runs = [(ngspice.read_figures(log.read_text(), [figure])[figure], log.parent)
            for log in (RUN / bench).glob("*/command.log")]
    if not runs:
        raise FileNotFoundError(f"no {bench} runs under {RUN}")
    return max(runs, key=lambda item: item[0])


def save(name, draw, xlabel, ylabel, title, log_x=False):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    draw(axes)
    if log_x:
        axes.set_xscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3, which="both" if log_x else "major")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


def draw_temperature(axes):
    for corner, label in CORNERS.items():
        code, points = temperature_sweep(corner)
        temps, values = zip(*points)
        line, = axes.plot(temps, values, marker="o", markersize=3, linestyle="none", label=f"{label}, code {code}")
        model_temps, model_values = model_sweep(corner)
        axes.plot(model_temps, model_values, color=line.get_color(), linewidth=1)


def draw_untrimmed(axes):
    for corner, label in CORNERS.items():
        axes.hist(untrimmed_outputs(corner), bins=12, alpha=0.5, label=f"{label.split(',')[0]} process")


def draw_psrr(axes):
    for corner, label in CORNERS.items():
        frequency, rejection = curve(RUN / "psrr" / f"{corner}_temp_85_vdd_1.1" / "psrr_curve.txt")
        axes.plot(frequency, rejection, label=f"{label.split(',')[0]}, 1.1 V, 85 C")
    axes.plot([1e4], [30], marker="v", color="black", linestyle="none", label="limit at 10 kHz")


def draw_noise(axes):
    frequency, density = curve(RUN / "noise" / "tt" / "noise_density.txt")
    axes.plot(frequency, density * 1e9, label="tt, 1.2 V, 27 C, code 16")
    axes.set_yscale("log")
    axes.set_yticks([100, 200, 500, 1000, 2000, 5000])
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())


def draw_startup(axes):
    # the dead-rail start with the largest settled error
    error, folder = largest_figure("startup", "ramp_error_pct")
    record = waveform.read_table(folder / "ramp.txt", STARTUP_PROBES)
    time = record["time"] * 1e6
    for probe, label in [("v(vdd)", "VDD"), ("v(xdut.g)", "head gate g"), ("v(xdut.a)", "A"), ("v(vref)", "VREF")]:
        axes.plot(time, record[probe], label=label)
    axes.text(0.98, 0.05, f"{folder.name}\nsettled error {error:.2f}%", transform=axes.transAxes,
              ha="right", fontsize=7)


def draw_startup_ramp(axes):
    # the 10 ms ramp whose output settled at the highest supply
    supply, folder = largest_figure("ramps", "ramp_10ms_vdd_settled_v")
    record = waveform.read_table(folder / "ramp_10ms.txt", STARTUP_PROBES)
    time = record["time"] * 1e3
    for probe, label in [("v(vdd)", "VDD"), ("v(xdut.g)", "head gate g"), ("v(xdut.xsu.h)", "injector gate h"),
                         ("v(vref)", "VREF")]:
        axes.plot(time, record[probe], label=label)
    axes.text(0.98, 0.45, f"{folder.name}\nsettled from VDD = {supply:.3f} V", transform=axes.transAxes,
              ha="right", fontsize=7)


def main():
    save("vref_temperature.png", draw_temperature, "temperature (C)", "VREF (mV)",
         "VREF after a 27 C, 1.2 V trim: transistors (dots), model (lines)")
    save("vref_untrimmed.png", draw_untrimmed, "untrimmed VREF at code 16, 1.1 V, 27 C (mV)",
         "samples of 40", "Untrimmed spread, mismatch samples")
    save("psrr.png", draw_psrr, "frequency (Hz)", "PSRR (dB)", "Supply rejection, 2 pF load, code 16", log_x=True)
    save("noise.png", draw_noise, "frequency (Hz)", "output noise (nV/sqrt(Hz))", "Output noise density",
         log_x=True)
    save("startup.png", draw_startup, "time (us)", "voltage (V)", "Start from a dead rail, 10 us ramp, worst sample")
    save("startup_ramp.png", draw_startup_ramp, "time (ms)", "voltage (V)",
         "Start on a 10 ms supply ramp, latest to settle, code 16")


if __name__ == "__main__":
    main()
