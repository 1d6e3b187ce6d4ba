# ----------------------------------------------------------------------------
# plots.py
# Datasheet typical curves from a sign-off run
# ----------------------------------------------------------------------------
import argparse
import hashlib
import json
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import FuncFormatter, MultipleLocator

from gibres.measure import (MeasureError, phase_margin, read_table, settle_time, thd_db,
                            tian_loop_gain)

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red", "sf_cold": "tab:green"}
CORE = "extracted core (gibres_array, gibres_bdpair), other blocks schematic"
SIZE = (8, 5)
DPI = 100
TARGET = 10e6
TRIM_BAND = 0.025
THD_FUNDAMENTAL = 200.0
STARTUP_RAMP = 100e-6

# A mismatch sample's folder ends in its seed, for example tt_temp_0.0_vdd_1.1_sample_10001.
SAMPLE = re.compile(r"_sample_\d+$")


# ---- run records -----------------------------------------------------------

class Records:
    def __init__(self, folder, corners):
        self.folder = Path(folder)
        self.corners = corners
        self.missing = []

    def corner_folder(self, bench, corner):
        base = self.folder / "spec" / bench / corner
        if base.is_dir():
            return base
        points = sorted(path for path in base.parent.glob(f"{corner}_*")
                        if path.is_dir() and not SAMPLE.search(path.name))
        return points[0] if points else base

    def tables(self, bench, name, columns, needed=None, min_rows=2):
        """Tables of every corner found. A needed corner without one is noted as missing."""
        needed = self.corners if needed is None else needed
        if not (self.folder / "spec" / bench).is_dir():
            self.missing.append(f"{self.folder / 'spec' / bench}: no bench folder")
            return {}
        found = {}
        for corner in self.corners:
            path = self.corner_folder(bench, corner) / name
            if corner not in needed and not path.exists():
                continue
            try:
                found[corner] = read_table(path, columns, min_rows=min_rows)
            except MeasureError as error:
                self.missing.append(str(error))
        return found


def git_head():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "an unknown commit"


def run_label(folder):
    report = Path(folder) / "report.json"
    data = json.loads(report.read_text()) if report.is_file() else {}
    commit = next((str(data[key]) for key in ("commit", "revision", "git") if data.get(key)), None)
    label = f"signoff run signoff/{data.get('name', 'gibres')}.toml on {commit or git_head()}"

    if commit or not data.get("inputs"):
        return label

    # The report holds no commit, only hashes of its inputs. An input that
    # differs from its file now, or a file that differs from HEAD, means the
    # run was not made on HEAD as committed, so the label says so.
    inputs = data["inputs"]
    changed = [path for path, digest in inputs.items()
               if not (ROOT / path).is_file()
               or hashlib.sha256((ROOT / path).read_bytes()).hexdigest() != digest]
    status = subprocess.run(["git", "status", "--porcelain", "--", *inputs], cwd=ROOT,
                            capture_output=True, text=True)
    return label + (" with local changes" if changed or status.stdout.strip() else "")


def save(figure, out, name, footnote):
    footnote = textwrap.fill(footnote, 150)
    figure.text(0.01, 0.015, footnote, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.01 + 0.025 * (footnote.count("\n") + 1), 1, 1))
    path = Path(out) / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


# ---- plots -----------------------------------------------------------------

def frequency_response(records, out, footnote):
    tables = records.tables("model", "response.txt", ["frequency", "transistor_db", "model_db"])
    if not tables:
        return
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, table in tables.items():
        freq = table["frequency"].real
        axes.semilogx(freq, table["transistor_db"].real, color=COLOURS[corner],
                      label=f"{corner}, transistor")
        axes.semilogx(freq, table["model_db"].real, "--", color=COLOURS[corner],
                      label=f"{corner}, model")
    axes.axhline(-3, color="0.4", linewidth=0.8, linestyle=":", label="-3 dB")
    axes.set_xlim(10, 20e3)
    axes.set_ylim(-45, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title("Frequency response")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2, loc="lower left")
    save(figure, out, "frequency_response.png", footnote)


def thd_spectrum(records, out, footnote):
    tables = records.tables("thd", "thd_spectrum.txt", ["frequency", "magnitude"], needed=["tt"])
    if not tables:
        return
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, table in tables.items():
        freq = table["frequency"].real
        magnitude = np.abs(table["magnitude"])
        fundamental = magnitude[np.argmin(np.abs(freq - THD_FUNDAMENTAL))]
        try:
            thd = f"THD {thd_db(freq, magnitude, THD_FUNDAMENTAL):.1f} dB"
        except MeasureError as error:
            thd = f"no THD ({error})"
        axes.plot(freq, 20 * np.log10(np.maximum(magnitude, 1e-30) / fundamental), marker="o",
                  markersize=3, linewidth=0.8, color=COLOURS[corner],
                  label=f"{corner}, {thd}")
    axes.set_xlim(0, max(table["frequency"].real[-1] for table in tables.values()))
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -160), top=10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output spectrum (dBc)")
    axes.set_title("Output spectrum, 20 mV peak differential at 200 Hz")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "thd_spectrum.png", footnote)


def noise_density(records, out, footnote):
    tables = records.tables("noise", "noise_density.txt", ["frequency", "onoise_spectrum"], needed=["tt"])
    if "tt" not in tables:
        return
    figure, axes = plt.subplots(figsize=SIZE)
    freq = tables["tt"]["frequency"].real
    density = np.abs(tables["tt"]["onoise_spectrum"])
    power = density ** 2
    total = np.sqrt(np.sum(np.diff(freq) * (power[1:] + power[:-1]) / 2))
    axes.loglog(freq, density * 1e9, color=COLOURS["tt"],
                label=f"tt, {total * 1e6:.1f} uV rms from {freq[0]:g} Hz to {freq[-1]:g} Hz")
    axes.set_xlim(freq[0], freq[-1])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential output noise (nV/\u221aHz)")
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_title("Output noise density")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "noise_density.png", footnote)


def startup(records, out, footnote):
    tables = records.tables("startup", "startup_r1.txt", ["time", "value"])
    lives = records.tables("startup", "startup_r1_live.txt", ["live"], needed=tables, min_rows=1)
    if not tables:
        return
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, table in tables.items():
        time, value = table["time"].real, table["value"].real
        try:
            live = lives[corner]["live"].real[0]
            settled = f"settles in {settle_time(time, value, STARTUP_RAMP, final=live) * 1e3:.2f} ms"
        except (KeyError, IndexError, MeasureError):
            settled = "does not settle"
        axes.plot(time * 1e3, value / 1e6, color=COLOURS[corner], label=f"{corner}, {settled}")
    axes.axhline(TARGET / 1e6, color="black", linewidth=0.8, linestyle="--", label="10 Mohm target")
    axes.axvline(STARTUP_RAMP * 1e3, color="0.5", linewidth=0.8, linestyle=":", label="end of supply ramp")
    axes.set_xlim(0, max(table["time"].real[-1] for table in tables.values()) * 1e3)
    axes.set_ylim(0, 30)
    axes.set_xlabel("Time from the start of the supply ramp (ms)")
    axes.set_ylabel("In-situ R1 (Mohm)")
    axes.set_title("Start-up of the tuned resistance")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "startup.png", footnote)


def tuning_loops(records, out, footnote):
    loops = {"well": "loop_well", "B": "loop_b"}
    columns = ["frequency", "probe_v", "probe_i"]
    runs = {(loop, kind): records.tables("tuning_loop", f"{probe}_{kind}.txt", columns)
            for loop, probe in loops.items() for kind in ("voltage", "current")}
    drawn = [(loop, corner) for loop in loops for corner in records.corners
             if corner in runs[loop, "voltage"] and corner in runs[loop, "current"]]
    if not drawn:
        return
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for loop, corner in drawn:
        voltage, current = runs[loop, "voltage"][corner], runs[loop, "current"][corner]
        freq = voltage["frequency"].real
        if freq.size != current["frequency"].size:
            records.missing.append(f"tuning_loop {corner}: the {loop} loop runs have different frequencies")
            continue
        gain = tian_loop_gain(voltage["probe_v"], voltage["probe_i"], current["probe_v"], current["probe_i"])
        try:
            unity, margin = phase_margin(freq, gain)
            figures = f"{unity:.0f} Hz, PM {margin:.1f} deg"
        except MeasureError as error:
            figures = f"no margin ({error})"
        style = "-" if loop == "well" else "--"
        magnitude_axes.semilogx(freq, 20 * np.log10(np.abs(gain)), style, color=COLOURS[corner],
                                label=f"{corner}, {loop} loop, {figures}")
        phase_axes.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), style, color=COLOURS[corner])
    magnitude_axes.axhline(0, color="0.4", linewidth=0.8, linestyle=":")
    phase_axes.axhline(-180, color="0.4", linewidth=0.8, linestyle=":")
    magnitude_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.yaxis.set_major_locator(MultipleLocator(90))
    phase_axes.set_xlabel("Frequency (Hz)")
    magnitude_axes.set_title("Tuning loops, well loop (OA1) and B loop (OA2)")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    magnitude_axes.legend(fontsize=7)
    save(figure, out, "tuning_loops.png", footnote)


def trim_code(records, out, footnote):
    tables = records.tables("trim", "trim_monitor.txt", ["v-sweep", "monitor"])
    if not tables:
        return
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, table in tables.items():
        axes.plot(table["v-sweep"].real, table["monitor"].real / 1e6, marker="o", markersize=4,
                  color=COLOURS[corner], label=corner)
    axes.axhline(TARGET / 1e6, color="black", linewidth=0.8, linestyle="--", label="10 Mohm target")
    axes.axhspan(TARGET * (1 - TRIM_BAND) / 1e6, TARGET * (1 + TRIM_BAND) / 1e6, color="0.85",
                 label="+/-2.5 %")
    axes.set_xticks(range(16))
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Monitor resistance (Mohm)")
    axes.set_title("Trim code sweep at 27 C and 1.2 V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "trim_code.png", footnote)


PLOTS = [frequency_response, thd_spectrum, noise_density, startup, tuning_loops, trim_code]


# ---- command line ----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gibres.plots")
    parser.add_argument("folder", nargs="?", default="build/signoff/gibres", metavar="RUN_FOLDER")
    parser.add_argument("--run", metavar="LABEL", help="the run named in each footnote")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners expected, comma separated")
    arguments = parser.parse_args(argv)

    corners = arguments.corner.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    records = Records(arguments.folder, corners)
    footnote = f"{arguments.run or run_label(arguments.folder)}, {CORE}"
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    for plot in PLOTS:
        plot(records, arguments.out, footnote)

    for line in records.missing:
        print(f"plots: {line}", file=sys.stderr)
    return 1 if records.missing else 0


if __name__ == "__main__":
    sys.exit(main())
