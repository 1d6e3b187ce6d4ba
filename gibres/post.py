# ----------------------------------------------------------------------------
# post.py
# Bench post-processing, prints figures as name = value
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from gibres.measure import (MeasureError, check_live, phase_margin, read_table,
                            harmonic_db, settle_time, thd_db, tian_loop_gain)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path.cwd()


def loop_figures(pairs):
    """NAME=PROBE pairs; PROBE_voltage.txt and PROBE_current.txt hold the two injection runs."""
    lines = []
    for pair in pairs:
        name, _, probe = pair.partition("=")
        if not name or not probe:
            raise MeasureError(f"expected name=probe, got {pair!r}")
        voltage_run = read_table(run_folder() / f"{probe}_voltage.txt", ["frequency", "probe_v", "probe_i"])
        current_run = read_table(run_folder() / f"{probe}_current.txt", ["frequency", "probe_v", "probe_i"])
        freq = voltage_run["frequency"].real
        if freq.size != current_run["frequency"].size or np.any(freq != current_run["frequency"].real):
            raise MeasureError(f"{probe}: the two injection runs have different frequencies")
        gain = tian_loop_gain(voltage_run["probe_v"], voltage_run["probe_i"],
                              current_run["probe_v"], current_run["probe_i"])
        unity, margin = phase_margin(freq, gain)
        lines.append(f"{name} = {margin:.3f}")
        lines.append(f"{name.replace('pm_deg', 'ugf_hz')} = {unity:.6g}")
    return lines


def distortion_figures(file_name, fundamental):
    table = read_table(run_folder() / file_name, ["frequency", "magnitude"])
    freq, magnitude = table["frequency"].real, table["magnitude"]
    return [f"thd_db = {thd_db(freq, magnitude, fundamental):.3f}",
            f"hd2_db = {harmonic_db(freq, magnitude, fundamental, 2):.3f}",
            f"hd3_db = {harmonic_db(freq, magnitude, fundamental, 3):.3f}"]


def settle_figure(file_name, start, live_file, live_range):
    """Settling time in ms of one record against its live point."""
    table = read_table(run_folder() / file_name, ["time", "value"])
    live = float(read_table(run_folder() / live_file, ["live"], min_rows=1)["live"].real[0])
    low, high = live_range
    if not low <= live <= high:
        raise MeasureError(f"live operating point {live:g} lies outside {low:g} to {high:g}, so the circuit is not running")
    check_live(table["value"].real[-1], live)
    return settle_time(table["time"].real, table["value"].real, start, final=live) * 1e3


# startup records: the in-situ R1, each slave copy, the monitor
STARTUP_SLAVES = {"r1": "r1", "r1p": "s1p", "r2p": "s2p", "r3p": "s3p",
                  "r1n": "s1n", "r2n": "s2n", "r3n": "s3n"}
STARTUP_LIVE_RANGE = (2e6, 50e6)


def startup_figures(start):
    """Each slave's and the monitor's settling, and settle_ms, the slowest slave."""
    figures = {}
    for name, record in STARTUP_SLAVES.items():
        figures[f"settle_{name}_ms"] = settle_figure(f"startup_{record}.txt", start,
                                                     f"startup_{record}_live.txt", STARTUP_LIVE_RANGE)
    figures["settle_ms"] = max(figures.values())
    figures["monitor_settle_ms"] = settle_figure("startup_monitor.txt", start,
                                                 "startup_monitor_live.txt", STARTUP_LIVE_RANGE)
    return [f"{name} = {value:.4f}" for name, value in figures.items()]


def settle_groups(words):
    """NAME FILE START LIVE LOW HIGH, repeated."""
    if len(words) % 6:
        raise MeasureError(f"settle takes groups of six words, got {len(words)}")
    groups = []
    for index in range(0, len(words), 6):
        name, file_name, start, live, low, high = words[index:index + 6]
        if name in (group[0] for group in groups):
            raise MeasureError(f"settle group {name!r} is named twice")
        try:
            groups.append((name, file_name, float(start), live, float(low), float(high)))
        except ValueError:
            raise MeasureError(f"settle group {name!r}: start, low and high must be numbers") from None
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gibres.post")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="phase margins from probe records")
    loop.add_argument("pairs", nargs="+", metavar="NAME=PROBE")
    distortion = commands.add_parser("thd", help="THD from an fft record")
    distortion.add_argument("file")
    distortion.add_argument("fundamental", type=float)
    settle = commands.add_parser("settle", help="settling time after a start, one group of six a record")
    settle.add_argument("groups", nargs="+", metavar="NAME FILE START LIVE LOW HIGH",
                        help="LOW and HIGH bound the live value of a running circuit")
    startup = commands.add_parser("startup", help="settling of every slave and the monitor after a start")
    startup.add_argument("start", type=float)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "loop":
            lines = loop_figures(arguments.pairs)
        elif arguments.command == "thd":
            lines = distortion_figures(arguments.file, arguments.fundamental)
        elif arguments.command == "startup":
            lines = startup_figures(arguments.start)
        else:
            lines = []
            for name, file_name, start, live, low, high in settle_groups(arguments.groups):
                lines.append(f"{name} = {settle_figure(file_name, start, live, (low, high)):.4f}")
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
