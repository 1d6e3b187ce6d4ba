# ----------------------------------------------------------------------------
# records.py
# Model distortion, long spectrum and trim law records
# ----------------------------------------------------------------------------
import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gibres.measure import MeasureError, read_table, thd_db
from gibres.model import (BIT3_UNITS, CARD_NAME, CARD_PARAMETERS, COMPARED, FIXED_UNITS, MODULE, RECORDED,
                          ModelError, poly_units, supply_card)
from gibres.trim import FIGURE, ROOT, VCM, TrimError, simulate

CONFIG = "signoff/gibres.toml"
BENCHES = ("model", "thd")
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold")
COMMAND = ["signoff", "sim", "-j", "4", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "--samples", "0"]
RUNS = ROOT / "build/signoff" / f"gibres.sim.{'+'.join(BENCHES)}" / "spec"
WORK = ROOT / "build/records"
OSDI = ROOT / "build/model/gibres.osdi"
RECORD = ROOT / "doc/records.rst"
PLOT = ROOT / "doc/plots/long_spectrum.png"


FUNDAMENTAL = 200.0
AMPLITUDES_MV = (2, 5, 10, 20, 50, 100)
REFERENCE_MV = 20
HARMONICS = range(2, 10)
COMPARED_HARMONICS = range(2, 6)

SETTLE = 50e-3
RECORD_TIME = 1.0
RECORD_STEP = 10e-6
TOP_HZ = 20e3
LINE_GUARD_HZ = 2.0

CODES = range(16)
TRIM_SUPPLY = 1.2
DRIFT_SUPPLIES = (1.1, 1.3)
DRIFT_TEMPERATURES = (0, 10, 20, 27, 30, 40, 50, 60, 70)
MEASURED_TEMPERATURES = (0, 27, 70)


class RecordsError(RuntimeError):
    """A record could not be made from the runs."""


class Failure:
    def __init__(self, reason):
        self.reason = " ".join(str(reason).split())

    def __str__(self):
        return f"failed: {self.reason}"


def attempt(function, *arguments):
    try:
        return function(*arguments)
    except (RecordsError, TrimError, MeasureError, ModelError, OSError) as error:
        return Failure(error)


def failed(*values):
    return next((value for value in values if isinstance(value, Failure)), None)


# ---- run records -----------------------------------------------------------

def run_folder(bench, corner):
    return RUNS / bench / corner


def read_card(path, name=CARD_NAME):
    """The model line of a card file and its parameters; every parameter must be there, once."""
    path = Path(path)
    if not path.is_file():
        raise RecordsError(f"{path.name}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise RecordsError(f"{path.name}: {len(lines)} lines, not one .model line")
    match = re.match(rf"^\.model\s+{name}\s+{MODULE}\s+(.+)$", lines[0])
    if not match:
        raise RecordsError(f"{path.name}: not a .model {name} {MODULE} line")
    parameters = {}
    for item in match[1].split():
        key, equals, value = item.partition("=")
        if not equals or key in parameters:
            raise RecordsError(f"{path.name}: garbled or repeated entry {item!r}")
        try:
            parameters[key] = float(value)
        except ValueError:
            raise RecordsError(f"{path.name}: unparsed value {item!r}") from None
        if not math.isfinite(parameters[key]):
            raise RecordsError(f"{path.name}: non-finite value {item!r}")
    if set(parameters) != set(CARD_PARAMETERS):
        missing = sorted(set(CARD_PARAMETERS) - set(parameters))
        extra = sorted(set(parameters) - set(CARD_PARAMETERS))
        raise RecordsError(f"{path.name}: missing {missing or 'none'}, unknown {extra or 'none'}")
    return lines[0], parameters


def printed_figure(path, name):
    path = Path(path)
    if not path.is_file():
        raise RecordsError(f"{path.name}: no such file")
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] == name:
            return float(match[2])
    raise RecordsError(f"{path.name} printed no {name}")


def bench_values(path):
    """Figures of the run's values.csv by (row, corner)."""
    path = Path(path)
    if not path.is_file():
        return {}
    with path.open() as table:
        return {(row["row"], row["where"]): row["value"] for row in csv.DictReader(table)}


def transistor_thd(values, corner):
    folder = run_folder("thd", corner)
    check_fallback(folder)
    if not (folder / "thd_spectrum.txt").is_file():
        raise RecordsError("the thd bench left no thd_spectrum.txt")
    value = values.get(("thd", corner))
    if value is None:
        raise RecordsError("the thd bench gave no thd_db")
    return float(value)


def check_fallback(folder):
    if not folder.is_dir():
        raise RecordsError(f"no {folder.parent.name} run folder for {folder.name}")
    for log in sorted(folder.glob("*.log")):
        if "transient op started" in log.read_text(errors="replace").lower():
            raise RecordsError(f"{log.name}: operating point only by the transient fallback")


def corner_card(corner):
    folder = run_folder("model", corner)
    check_fallback(folder)
    line, parameters = read_card(folder / "model_card.spice")
    code = printed_figure(folder / "command.log", "trim_code")
    rslave = printed_figure(folder / "command.log", "model_rslave_mohm")
    supplies = {vdd: read_card(folder / f"model_card_{supply_card(vdd)}.spice", supply_card(vdd))[0]
                for vdd in (TRIM_SUPPLY, *DRIFT_SUPPLIES)}
    return {"line": line, "parameters": parameters, "code": int(round(code)), "rslave": rslave * 1e6,
            "supplies": supplies}


def compared_points(path):
    """Model and in-situ R1 of each point in the model bench's model_r.txt, by point name."""
    path = Path(path)
    names = [point.name for point in COMPARED + RECORDED]
    if not path.is_file():
        raise RecordsError(f"{path.name}: no such file")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    points = {}
    for row in rows:
        if len(row) != 8 or row[0] not in names or row[0] in points:
            raise RecordsError(f"{path.name}: garbled or repeated row {' '.join(row)!r}")
        try:
            model, insitu = float(row[5]), float(row[6])
        except ValueError:
            raise RecordsError(f"{path.name}: unparsed row {' '.join(row)!r}") from None
        if not (model > 0 and insitu > 0):
            raise RecordsError(f"{path.name}: non-positive resistance in {row[0]}")
        points[row[0]] = {"temp": float(row[1]), "vdd": float(row[2]), "code": int(row[3]),
                          "judged": row[4] == "1", "model": model, "insitu": insitu}
    if set(points) != set(names):
        raise RecordsError(f"{path.name}: no row for {sorted(set(names) - set(points))}")
    return points


# ---- model decks -------------------------------------------------------------

def model_header(osdi):
    return f""".control
pre_osdi {osdi}
.endc
.option method=gear"""


def fixture(card, code, amplitude):
    """The model in the chip's fixture, each side driven by half the differential sine."""
    half = amplitude / 2
    return f"""{card}

vdrp    drive_p  0      dc {VCM}  sin({VCM} {half:.6g} {FUNDAMENTAL:g})
vdrn    drive_n  0      dc {VCM}  sin({VCM} {-half:.6g} {FUNDAMENTAL:g})
rsp     drive_p  inp    10k
rsn     drive_n  inn    10k
clp     outp     0      2p
cln     outn     0      2p
ndut    inp inn outp outn {CARD_NAME} code={code}"""


def thd_deck(header, card, code, amplitude, record):
    return f"""GIBRES model thd: {amplitude * 1e3:g} mV peak differential at {FUNDAMENTAL:g} Hz
{header}
{fixture(card, code, amplitude)}

.control
set wr_singlescale
set wr_vecnames
set specwindow=none
tran 5u 30m 10m 20u
let outd = v(outp) - v(outn)
linearize outd
spec 50 4000 50 outd
let magnitude = mag(outd)
wrdata {record} magnitude
.endc
.end
"""


def long_deck(header, card, code, amplitude, record):
    """The settled record itself; ngspice's spec rejects 1 Hz bins over exactly 1 s, so numpy transforms it."""
    return f"""GIBRES model long spectrum: {amplitude * 1e3:g} mV peak differential at {FUNDAMENTAL:g} Hz
{header}
{fixture(card, code, amplitude)}

.control
set wr_singlescale
set wr_vecnames
tran {RECORD_STEP:g} {SETTLE + RECORD_TIME:g} {SETTLE:g} {RECORD_STEP:g}
let outd = v(outp) - v(outn)
linearize outd
wrdata {record} outd
.endc
.end
"""


def run_model(deck, name, folder, cards=(CARD_NAME,)):
    """Run a model deck; any ngspice error, a card parameter that the model ignores among them, fails it."""
    try:
        return simulate(deck, name, folder, own_models=list(cards))
    except TrimError as error:
        raise RecordsError(str(error)) from None


def model_thd(header, card, code, amplitude, folder, name):
    run_model(thd_deck(header, card, code, amplitude, f"{name}.txt"), name, folder)
    table = read_table(folder / f"{name}.txt", ["frequency", "magnitude"])
    return thd_db(table["frequency"].real, table["magnitude"], FUNDAMENTAL)


# ---- long spectrum -----------------------------------------------------------

def spectrum(time, value):
    """One-sided peak spectrum of a uniform record; the closing sample repeats the first period."""
    time = np.asarray(time, dtype=float)[:-1]
    value = np.asarray(value, dtype=float)[:-1]
    if time.size < 16:
        raise RecordsError("the record is too short for a spectrum")
    step = np.diff(time)
    if np.any(np.abs(step - step[0]) > 1e-6 * step[0]):
        raise RecordsError("the record is not uniform")
    magnitude = 2 * np.abs(np.fft.rfft(value)) / value.size
    return np.fft.rfftfreq(value.size, step[0]), magnitude


def line_of(freq, magnitude, target):
    k = int(round((target - freq[0]) / (freq[1] - freq[0])))
    if k >= freq.size or abs(freq[k] - target) > 1e-3 * FUNDAMENTAL:
        raise RecordsError(f"no spectrum bin at {target:g} Hz")
    return magnitude[k]


def harmonic_levels(freq, magnitude, orders):
    """Levels of the given harmonics in dBc."""
    first = line_of(freq, magnitude, FUNDAMENTAL)
    if first <= 0:
        raise RecordsError("no signal at the fundamental")
    return {order: 20 * math.log10(max(line_of(freq, magnitude, order * FUNDAMENTAL), 1e-300) / first)
            for order in orders}


def floor_level(freq, magnitude, top):
    """Median level in dBc of the bins up to top away from every harmonic."""
    freq = np.asarray(freq, dtype=float)
    first = line_of(freq, magnitude, FUNDAMENTAL)
    offset = np.abs(freq - FUNDAMENTAL * np.round(freq / FUNDAMENTAL))
    keep = (freq > 0) & (freq <= top) & (offset > LINE_GUARD_HZ)
    if not np.any(keep):
        raise RecordsError("no bins between the harmonics")
    return 20 * math.log10(max(float(np.median(magnitude[keep])), 1e-300) / first)


def long_spectrum(header, card, code, folder):
    name = "long_spectrum"
    run_model(long_deck(header, card, code, REFERENCE_MV * 1e-3, f"{name}.txt"), name, folder)
    table = read_table(folder / f"{name}.txt", ["time", "outd"])
    freq, magnitude = spectrum(table["time"].real, table["outd"].real)
    keep = freq <= TOP_HZ
    freq, magnitude = freq[keep], magnitude[keep]
    return {"freq": freq, "magnitude": magnitude,
            "levels": harmonic_levels(freq, magnitude, HARMONICS),
            "floor": floor_level(freq, magnitude, TOP_HZ),
            "thd": thd_db(freq, magnitude, FUNDAMENTAL)}


def transistor_harmonics(path):
    table = read_table(path, ["frequency", "magnitude"])
    return harmonic_levels(table["frequency"].real, np.abs(table["magnitude"]), COMPARED_HARMONICS)


# ---- trim law and drift ------------------------------------------------------

def trim_monitor(path):
    table = read_table(path, ["v-sweep", "monitor"], min_rows=len(CODES))
    codes = np.round(table["v-sweep"].real).astype(int)
    if list(codes) != list(CODES):
        raise RecordsError(f"{Path(path).name}: codes {list(codes)} are not 0 to {CODES[-1]}")
    monitor = table["monitor"].real
    if np.any(monitor <= 0):
        raise RecordsError(f"{Path(path).name}: non-positive monitor resistance")
    return dict(zip(CODES, monitor))


def law_deck(header, supplies, code):
    """The model's slave resistance at every code on the trim's card, and over temperature at the code."""
    lines = [f"vheld  held  0  dc {VCM}"]
    instances = {f"nc{each}": (TRIM_SUPPLY, each) for each in CODES}
    instances.update({f"nd{supply_card(vdd)}": (vdd, code) for vdd in DRIFT_SUPPLIES})
    for name, (vdd, each) in instances.items():
        lines.append(f"r{name}p  held  {name}_p  10k\nr{name}n  held  {name}_n  10k\n"
                     f"{name}  {name}_p {name}_n {name}_op {name}_on {supply_card(vdd)} code={each}\n"
                     f"c{name}p  {name}_op  0  2p\nc{name}n  {name}_on  0  2p")
    steps = []
    for temp in DRIFT_TEMPERATURES:
        prints = [f'let rslave = @nd{supply_card(vdd)}[rslave]\necho "drift_{supply_card(vdd)}_{temp} = $&rslave"'
                  for vdd in DRIFT_SUPPLIES]
        if temp == 27:
            prints += [f'let rslave = @nc{each}[rslave]\necho "code_{each} = $&rslave"' for each in CODES]
        steps.append(f"option temp = {temp}\nop\n" + "\n".join(prints))
    return f"""GIBRES model trim law and temperature drift at code {code}
{header}
{chr(10).join(supplies.values())}

{chr(10).join(lines)}

.control
{chr(10).join(steps)}
.endc
.end
"""


def model_law(header, card, folder):
    cards = [supply_card(vdd) for vdd in card["supplies"]]
    values = run_model(law_deck(header, card["supplies"], card["code"]), "law", folder, cards)
    names = [f"code_{each}" for each in CODES]
    names += [f"drift_{supply_card(vdd)}_{temp}" for vdd in DRIFT_SUPPLIES for temp in DRIFT_TEMPERATURES]
    missing = [name for name in names if name not in values]
    if missing:
        raise RecordsError(f"the law deck printed no {', '.join(missing[:3])}")
    return {"codes": {each: values[f"code_{each}"] for each in CODES},
            "drift": {(vdd, temp): values[f"drift_{supply_card(vdd)}_{temp}"]
                      for vdd in DRIFT_SUPPLIES for temp in DRIFT_TEMPERATURES}}


def trim_comparison(header, card, corner, folder):
    law = model_law(header, card, folder)
    return {"code": card["code"], **law,
            "monitor": trim_monitor(run_folder("model", corner) / "trim_monitor.txt"),
            "points": compared_points(run_folder("model", corner) / "model_r.txt")}


# ---- plot ------------------------------------------------------------------

def plot_spectrum(long, run_name, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    first = line_of(long["freq"], long["magnitude"], FUNDAMENTAL)
    level = 20 * np.log10(np.maximum(long["magnitude"], 1e-300) / first)
    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    axes.plot(long["freq"][1:], level[1:], linewidth=0.6, color="tab:blue")
    for order, value in long["levels"].items():
        axes.annotate(f"H{order}", (order * FUNDAMENTAL, value), textcoords="offset points",
                      xytext=(0, 4), ha="center", fontsize=7)
    axes.set_xscale("log")
    axes.set_xlim(long["freq"][1], TOP_HZ)
    axes.set_ylim(max(long["floor"] - 20, -240), 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level (dBc)")
    axes.set_title(f"Output spectrum, {REFERENCE_MV} mV peak differential at {FUNDAMENTAL:g} Hz, tt")
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, f"Verilog-A model, run {run_name}", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


# ---- document --------------------------------------------------------------

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def section(number, title, text, body):
    heading = f"{number} {title}"
    return f"{heading}\n{'-' * len(heading)}\n\n{text}\n\n{body}\n"


def cell(value, form):
    return str(value) if isinstance(value, Failure) else format(value, form)


def comparison_row(label, model, measured, form):
    """A table row of a model figure, the transistors' and their difference, or the failure of either."""
    gap = failed(model, measured)
    return [label, cell(model, form), cell(measured, form), str(gap) if gap else f"{model - measured:+{form}}"]


def document(run, cards, transistor, thd, long, tt_transistor, trims, plot_note):
    title = "GIBRES records"
    head = (f"{title}\n{'=' * len(title)}\n\n"
            "This file is generated by ``make records`` (``python3 -m gibres.records``). It is not part "
            "of CI, and edits to it are lost on the next run.\n\n"
            f"Every figure below comes from run {run['commit']}, which is ``{' '.join(COMMAND)}`` "
            "followed by model decks in ngspice on each corner's model card. Transistor figures are "
            "from the schematic with gibres_array and gibres_bdpair extracted. Model figures are from "
            "the Verilog-A model gibres_filter in the chip's fixture (10 kohm sources, 2 pF loads). "
            f"The signoff run exited with status {run['status']}.\n")
    if run["notes"]:
        head += "\nThe signoff run printed these rows:\n\n" + "\n".join(f"- {note}" for note in run["notes"]) + "\n"

    card_rows = []
    for corner in CORNERS:
        card = cards[corner]
        if isinstance(card, Failure):
            card_rows.append([corner, str(card)] + [""] * 11)
            continue
        values = card["parameters"]
        card_rows.append([corner, str(card["code"]), f"{card['rslave'] / 1e6:.4f}", f"{values['vab'] * 1e3:.3f}",
                          f"{values['imaster'] * 1e9:.3f}", f"{values['rho']:.4f}", f"{values['ssf']:.4f}",
                          f"{values['kcm']:.2f}", f"{values['kg']:.2f}", f"{values['vsig'] * 1e3:.2f}",
                          f"{values['cfp'] * 1e12:.3f}", f"{values['cga'] * 1e12:.3f}",
                          f"{20 * math.log10(values['a0']):.1f}"])
    parts = [head, section(1, "Model cards", f"The model cards of run {run['commit']} were derived by the model "
                           "bench from the blocks alone at each corner, with the trim code found by the trim "
                           "search on the transistors. R_slave is the model's at the corner's temperature and "
                           "code. V_AB and I_master are the card's values at code 0 and 27 C, rho is the poly "
                           "LSB of R_T over its fixed LSB, and ssf the slave's small-signal resistance over "
                           "the master's chord resistance 4 V_AB / I_master.",
                           table(["Corner", "Trim code", "R_slave (Mohm)", "V_AB (mV)", "I_master (nA)", "rho",
                                  "ssf", "kcm (1/V)", "kg (1/V)", "vsig (mV)", "C_F (pF)", "C_GA (pF)",
                                  "A0 (dB)"], card_rows))]

    thd_rows = [[corner] + [cell(thd[corner][amplitude], ".2f") for amplitude in AMPLITUDES_MV]
                for corner in CORNERS]
    parts.append(section(2, "THD against amplitude", "The model's THD (harmonics 2 to 9, in dB) at "
                         f"{FUNDAMENTAL:g} Hz is listed below for each peak differential amplitude, from the "
                         f"model in run {run['commit']} with the deck and spectrum of bench/thd.sp.",
                         table(["Corner"] + [f"{amplitude} mV" for amplitude in AMPLITUDES_MV], thd_rows)))

    compare_rows = []
    for corner in CORNERS:
        compare_rows.append(comparison_row(corner, thd[corner][REFERENCE_MV], transistor[corner], ".2f"))
    parts.append(section(3, f"Model against transistors at {REFERENCE_MV} mV", "The model's THD at "
                         f"{REFERENCE_MV} mV peak differential is compared below with the thd bench on the "
                         f"transistors at the same corner, both from run {run['commit']}.",
                         table(["Corner", "Model THD (dB)", "Transistor THD (dB)", "Model less transistor (dB)"],
                               compare_rows)))

    harmonic_rows = []
    for order in HARMONICS:
        model = long if isinstance(long, Failure) else long["levels"][order]
        if order in COMPARED_HARMONICS:
            measured = tt_transistor if isinstance(tt_transistor, Failure) else tt_transistor[order]
            harmonic_rows.append(comparison_row(f"H{order}", model, measured, ".1f"))
        else:
            harmonic_rows.append([f"H{order}", cell(model, ".1f"), "not compared", ""])
    if isinstance(long, Failure):
        harmonic_rows.append(["Floor", str(long), "", ""])
        harmonic_rows.append(["THD", str(long), "", ""])
    else:
        harmonic_rows.append(["Floor (median between lines)", f"{long['floor']:.1f}", "", ""])
        harmonic_rows.append(["THD, H2 to H9", f"{long['thd']:.2f}", "", ""])
    resolution = 1 / RECORD_TIME
    parts.append(section(4, "Long output spectrum", f"The model at tt was driven with {REFERENCE_MV} mV peak "
                         f"differential at {FUNDAMENTAL:g} Hz for {RECORD_TIME:g} s after {SETTLE * 1e3:g} ms of "
                         f"settling, giving {resolution:g} Hz bins up to {TOP_HZ / 1e3:g} kHz. Its harmonic "
                         "levels (dBc) are listed below against the transistors' thd_spectrum.txt at tt, both "
                         f"from run {run['commit']}. The model has no noise, so its floor is numerical. "
                         f"{plot_note}",
                         table(["Line", "Model (dBc)", "Transistors (dBc)", "Model less transistors (dB)"],
                               harmonic_rows)))

    trim_rows = []
    for code in CODES:
        row = [str(code)]
        for corner in CORNERS:
            trim = trims[corner]
            if isinstance(trim, Failure):
                row.append(str(trim))
                continue
            model, monitor = trim["codes"][code], trim["monitor"][code]
            mark = " (k)" if code == trim["code"] else ""
            row.append(f"{model / 1e6:.4f} / {monitor / 1e6:.4f} ({100 * (model / monitor - 1):+.2f} %){mark}")
        trim_rows.append(row)
    parts.append(section(5, "Trim law", "The model's slave resistance at every code, from the card of 1.2 V at "
                         "27 C, is compared below with the transistors' monitor sweep of the trim search "
                         f"(trim_monitor.txt of the model bench, 27 C and 1.2 V) in run {run['commit']}. In the "
                         f"model R_T is {FIXED_UNITS} fixed LSB plus the poly LSB of bits 0 to 2, and bit 3 adds "
                         f"a string of {BIT3_UNITS} LSB scaled by the lower bits, so I_master falls as 1/R_T and "
                         "V_AB follows the op-amps' bias current. Each cell gives the model and the monitor in "
                         "Mohm and the model's error, and k marks the trimmed code. The monitor sits at vcm, "
                         "the slaves at the input common mode, so the two differ by the chip's common-mode "
                         "offsets.",
                         table(["Code"] + list(CORNERS), trim_rows)))

    point_rows = []
    for point in COMPARED + RECORDED:
        code = "k" if point.code is None else str(point.code)
        row = [f"{point.temp:g} C, {point.vdd:g} V, code {code}" + ("" if point in COMPARED else " (not judged)")]
        for corner in CORNERS:
            trim = trims[corner]
            if isinstance(trim, Failure):
                row.append(str(trim))
                continue
            value = trim["points"][point.name]
            row.append(f"{value['model'] / 1e6:.4f} / {value['insitu'] / 1e6:.4f} "
                       f"({100 * (value['model'] / value['insitu'] - 1):+.2f} %)")
        point_rows.append(row)
    parts.append(section(6, "Model against the in-situ resistance", "The model's slave resistance is compared "
                         "below with the transistors' in-situ R1 after the trim at 27 C and 1.2 V, at the "
                         "res_trimmed points and at codes 0 and 15, from model_r.txt of the model bench in run "
                         f"{run['commit']}. The row model_r holds every judged error within 5 %. Each cell gives "
                         "the model and the transistors in Mohm and the model's error.",
                         table(["Point"] + list(CORNERS), point_rows)))

    columns = [(corner, vdd) for corner in CORNERS for vdd in DRIFT_SUPPLIES]
    drift_rows = []
    for temp in DRIFT_TEMPERATURES:
        row = [f"{temp}"]
        for corner, vdd in columns:
            trim = trims[corner]
            if isinstance(trim, Failure):
                row.append(str(trim))
                continue
            model = trim["drift"][(vdd, temp)]
            measured = next((value["insitu"] for value in trim["points"].values()
                             if value["temp"] == temp and value["vdd"] == vdd and value["code"] == trim["code"]),
                            None)
            row.append(f"{model / 1e6:.4f}" + ("" if measured is None else f" / {measured / 1e6:.4f}"))
        drift_rows.append(row)
    parts.append(section(7, "Temperature drift", "The model's slave resistance at the trimmed code is listed "
                         "below from 0 C to 70 C with the card of each supply, and beside it, at 0 C, 27 C and "
                         f"70 C, the transistors' in-situ R1 after the trim, in Mohm, from run {run['commit']}.",
                         table(["Temperature (C)"] + [f"{corner}, {vdd:g} V" for corner, vdd in columns],
                               drift_rows)))
    return "\n".join(parts)


# ---- main ------------------------------------------------------------------

def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "unknown"


def run_signoff():
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return {"status": f"not known, signoff did not start ({error})", "notes": [], "commit": commit()}
    log = done.stdout + done.stderr
    (WORK / "signoff.log").write_text(log)
    notes = [line.strip() for line in log.splitlines()
             if line.startswith("row ") or re.search(r"\b(error|fail\w*)\b", line, re.I)]
    return {"status": done.returncode, "notes": notes, "commit": commit()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gibres.records")
    parser.add_argument("--reuse", action="store_true", help="read the last signoff run instead of running it")
    arguments = parser.parse_args(argv)
    if not OSDI.is_file():
        print(f"records: no compiled model {OSDI.relative_to(ROOT)} (make model)", file=sys.stderr)
        return 2
    if arguments.reuse:
        run = {"status": "not known (reused)", "notes": [], "commit": commit()}
    else:
        run = run_signoff()
    print(f"records: {' '.join(COMMAND)} exited {run['status']}")
    values = bench_values(RUNS / "values.csv")
    header = model_header(OSDI)

    cards, transistor, thd, trims = {}, {}, {}, {}
    for corner in CORNERS:
        cards[corner] = attempt(corner_card, corner)
        transistor[corner] = attempt(transistor_thd, values, corner)
        folder = WORK / corner
        folder.mkdir(parents=True, exist_ok=True)
        thd[corner] = {}
        card = cards[corner]
        for amplitude in AMPLITUDES_MV:
            thd[corner][amplitude] = card if isinstance(card, Failure) else attempt(
                model_thd, header, card["line"], card["code"], amplitude * 1e-3, folder, f"thd_{amplitude}mv")
        trims[corner] = card if isinstance(card, Failure) else attempt(trim_comparison, header, card, corner, folder)
        print(f"records: {corner} done")

    card = cards["tt"]
    long = card if isinstance(card, Failure) else attempt(long_spectrum, header, card["line"], card["code"], WORK / "tt")
    tt_transistor = attempt(transistor_harmonics, run_folder("thd", "tt") / "thd_spectrum.txt")
    if isinstance(long, Failure):
        plot_note = f"No plot was made ({long})."
    else:
        plot_spectrum(long, f"{run['commit']}, {' '.join(COMMAND)}", PLOT)
        plot_note = f"The model's spectrum is plotted in ``{PLOT.relative_to(ROOT / 'doc')}``."

    RECORD.write_text(document(run, cards, transistor, thd, long, tt_transistor, trims, plot_note))
    failures = sum(str(cell).startswith("failed") for corner in CORNERS
                   for cell in [cards[corner], transistor[corner], trims[corner], *thd[corner].values()])
    failures += isinstance(long, Failure) + isinstance(tt_transistor, Failure)
    print(f"records: wrote {RECORD.relative_to(ROOT)}, {failures} failed figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
