#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import pathlib
import re
import sys

import numpy as np

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.M)
OSC_CODE = re.compile(r"^# ftrim (\d+): ([0-9.]+) MHz at 27 C", re.M)
SIZE = (6.4, 3.6)


class CurveError(RuntimeError):
    pass


def run_folder(runs, bench, corner, suffix=""):
    """The one run folder of a bench at a corner under a signoff sim output."""
    root = runs / bench / "spec" / bench
    if not root.is_dir():
        raise CurveError(f"no runs of {bench} under {runs / bench}")
    name = corner + suffix
    folder = root / name
    if not (folder / "command.log").is_file():
        raise CurveError(f"no command.log for {bench} at {name} under {root}")
    return folder


def figures(folder):
    text = (folder / "command.log").read_text()
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if not found:
        raise CurveError(f"no figures in {folder / 'command.log'}")
    return found


def waves(folder, name):
    path = folder / f"{name}_waves.npz"
    if not path.is_file():
        raise CurveError(f"no {path.name} in {folder}")
    return np.load(path)


def finish(figure, axes, path, title):
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"curves: wrote {path}", flush=True)


def coldstart(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(runs, "startup", corner, "_vdd_0.7")
        data = waves(folder, "startup")
        t_pg = figures(folder).get("t_pg_us")
        label = f"{corner}, pg at {t_pg:.1f} us" if t_pg is not None else f"{corner}, no pg"
        axes.plot(data["time"] * 1e6, data["vout"], color=COLOURS[corner], label=f"vout {label}")
        axes.plot(data["time"] * 1e6, data["pg"], color=COLOURS[corner], linestyle=":",
                  linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.legend(fontsize=8)
    finish(figure, axes, out / "curve_coldstart.png",
           "Cold start, 1 us step to 0.70 V, 20 pF, 1 uA (pg dotted)")


def regulation(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    folder = run_folder(runs, "regulation", "tt", "_iload_1e-06_vdd_0.8")
    data = waves(folder, "regulation")
    found = figures(folder)
    axes.plot(data["time"] * 1e6, data["vout"], color=COLOURS["tt"], label="vout")
    axes.plot(data["time"] * 1e6, data["pg"], color="tab:gray", linestyle=":", label="pg")
    for key in ("vout_cycle_min_v", "vout_cycle_max_v"):
        if key in found:
            axes.axhline(found[key], color="black", linewidth=0.6, linestyle="--")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_ylim(0, 2.1)
    axes.legend(fontsize=8, loc="lower right")
    finish(figure, axes, out / "curve_regulation.png",
           "Regulation at tt, 0.80 V, 1 uA from 1.60 V (steady window dashed)")


def threshold(runs, out, temperatures=(0, 27, 70)):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rises, falls = [], []
        for temp in temperatures:
            found = figures(run_folder(runs, "pg_trim", corner, f"_temp_{temp:.1f}"))
            if "vth_rise_v" not in found or "vth_fall_v" not in found:
                raise CurveError(f"pg_trim at {corner} {temp} C printed no thresholds")
            rises.append(found["vth_rise_v"])
            falls.append(found["vth_fall_v"])
        axes.plot(temperatures, rises, "o-", color=COLOURS[corner], label=f"{corner} rising")
        axes.plot(temperatures, falls, "s--", color=COLOURS[corner], label=f"{corner} falling")
    axes.axhspan(1.65, 1.75, color="tab:gray", alpha=0.15)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vout (V)")
    axes.legend(fontsize=7, ncol=3)
    finish(figure, axes, out / "curve_threshold.png",
           "Power-good thresholds with the code trimmed at 27 C")


def frequency(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(runs, "osc_trim", corner, "_sweep_1.0_temp_27_vdd_0.8")
        pairs = sorted((int(code), float(mhz)) for code, mhz
                       in OSC_CODE.findall((folder / "command.log").read_text()))
        if len(pairs) != 8:
            raise CurveError(f"osc_trim at {corner} gave {len(pairs)} codes, not 8")
        codes, values = zip(*pairs)
        axes.plot(codes, values, "o-", color=COLOURS[corner], label=corner)
    axes.axhspan(9, 11, color="tab:gray", alpha=0.15)
    axes.set_xlabel("ftrim code")
    axes.set_ylabel("frequency (MHz)")
    axes.legend(fontsize=8)
    finish(figure, axes, out / "curve_frequency.png", "Ring frequency against code, 27 C, 0.80 V")


def model_start(table, out):
    if not table.is_file():
        raise CurveError(f"no model sweep table {table}")
    rows = [row for row in csv.DictReader(line for line in table.open() if not line.startswith("#"))]
    if not rows:
        raise CurveError(f"model sweep table {table} has no rows")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for load, style in (("0", "--"), ("1", "-")):
            points = []
            for row in rows:
                if row["corner"] != corner or float(row["iload_ua"]) != float(load):
                    continue
                value = row["t_pg_us"].strip()
                if value and value.lower() not in ("none", "nan"):
                    points.append((float(row["vin_v"]), float(value)))
            if points:
                points.sort()
                axes.plot(*zip(*points), style, marker="o", markersize=3, color=COLOURS[corner],
                          label=f"{corner}, {load} uA")
    axes.set_yscale("log")
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_yticks([3, 5, 10, 20, 30])
    axes.set_xlabel("input (V)")
    axes.set_ylabel("t_pg (us)")
    axes.legend(fontsize=7, ncol=2)
    finish(figure, axes, out / "curve_model_start.png",
           "Model: power-good time against input (missing points: no pg)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="folder of the signoff sim runs")
    parser.add_argument("out", type=pathlib.Path, help="folder for the PNG files")
    parser.add_argument("--model-table", type=pathlib.Path, default=pathlib.Path("doc/model_sweep.csv"))
    parser.add_argument("--only", nargs="*", default=None)
    options = parser.parse_args()
    curves = {"coldstart": lambda: coldstart(options.runs, options.out),
              "regulation": lambda: regulation(options.runs, options.out),
              "threshold": lambda: threshold(options.runs, options.out),
              "frequency": lambda: frequency(options.runs, options.out),
              "model_start": lambda: model_start(options.model_table, options.out)}
    chosen = options.only if options.only else list(curves)
    failed = []
    for name in chosen:
        try:
            curves[name]()
        except (CurveError, KeyError, OSError, ValueError) as error:
            print(f"curves: {name} failed: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
