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
                            settle_time, thd_db, tian_loop_gain)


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
    return [f"thd_db = {thd_db(table['frequency'].real, table['magnitude'], fundamental):.3f}"]


def settle_figures(name, file_name, start, live_file, live_range):
    table = read_table(run_folder() / file_name, ["time", "value"])
    live = float(read_table(run_folder() / live_file, ["live"], min_rows=1)["live"].real[0])
    low, high = live_range
    if not low <= live <= high:
        raise MeasureError(f"live operating point {live:g} lies outside {low:g} to {high:g}, so the circuit is not running")
    check_live(table["value"].real[-1], live)
    settle = settle_time(table["time"].real, table["value"].real, start)
    return [f"{name} = {settle * 1e3:.4f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gibres.post")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="phase margins from probe records")
    loop.add_argument("pairs", nargs="+", metavar="NAME=PROBE")
    distortion = commands.add_parser("thd", help="THD from an fft record")
    distortion.add_argument("file")
    distortion.add_argument("fundamental", type=float)
    settle = commands.add_parser("settle", help="settling time after a start")
    settle.add_argument("name")
    settle.add_argument("file")
    settle.add_argument("start", type=float)
    settle.add_argument("live")
    settle.add_argument("low", type=float, help="least live value of a running circuit")
    settle.add_argument("high", type=float, help="greatest live value of a running circuit")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "loop":
            lines = loop_figures(arguments.pairs)
        elif arguments.command == "thd":
            lines = distortion_figures(arguments.file, arguments.fundamental)
        else:
            lines = settle_figures(arguments.name, arguments.file, arguments.start, arguments.live,
                                   (arguments.low, arguments.high))
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
