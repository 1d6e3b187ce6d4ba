# ----------------------------------------------------------------------------
# crossings.py
# Block benches at the crossed corners, recorded in doc/crossings.rst
# ----------------------------------------------------------------------------
import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build/crossings"
CONFIG = FOLDER / "gibres_crossings.toml"
RECORD = ROOT / "doc/crossings.rst"
WORKERS = 4

# name, process, vdd, temp, res and cap
CORNERS = [
    ("ss_cold_hv",   "ss", 1.3, 0,  "typ"),
    ("ss_cold_low",  "ss", 1.1, 0,  "low"),
    ("ff_hot_lv",    "ff", 1.1, 70, "low"),
    ("ff_hot_high",  "ff", 1.3, 70, "high"),
    ("fs_cold_lv",   "fs", 1.1, 0,  "typ"),
    ("fs_hot_hv",    "fs", 1.3, 70, "typ"),
]

# block, its shortest bench
BENCHES = [
    ("gibres_ptat",              "ptat_start"),
    ("gibres_array",             "mismatch"),
    ("gibres_tune, gibres_bdamp", "tuning_loop"),
    ("gibres_fdamp",             "filter_loop"),
    ("gibres_biquad",            "filter_ac"),
    ("gibres_bias, whole trim",  "trim"),
    ("whole chip start-up",      "startup"),
    ("power-down and wake-up",   "powerdown"),
    ("input common-mode step",   "cm_step"),
]


def write_config():
    FOLDER.mkdir(parents=True, exist_ok=True)
    lines = ["# Written by python3 -m gibres.crossings; not a sign-off configuration.",
             'include = "signoff/gibres.toml"', 'name = "gibres_crossings"', ""]
    for name, process, vdd, temp, passives in CORNERS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}"]
        if passives != "typ":
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines.append("")
    CONFIG.write_text("\n".join(lines))


def typical_rows():
    """The about text of rows that the specification states at the typical corner alone."""
    about = set()
    for name in ("signoff/gibres.limits.toml", "signoff/gibres.toml"):
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            if row.get("corners") == ["tt"]:
                about.add(row.get("about", row["name"]))
    return about


# Corners whose passives are crossed against the process, where the trim must
# still find its code on every wafer, and a second draw of mismatch samples
# beside the sign-off run's
CROSSED_PASSIVES = ("ss_cold_low", "ff_hot_high")
TRIM_SAMPLES = 16
SECOND_SEED = 7
SIGNOFF_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold")
SIGNOFF_SAMPLES = 30


class Job:
    """One signoff sim of a bench at one or more corners, with its draws."""

    def __init__(self, block, bench, corners, samples=None, seed=None, cores=1):
        self.block, self.bench, self.corners = block, bench, corners
        self.samples, self.seed, self.cores = samples, seed, cores

    @property
    def tag(self):
        seed = f".seed{self.seed}" if self.seed is not None else ""
        return f"{self.bench}.{'+'.join(self.corners)}{seed}"

    @property
    def draws(self):
        if self.samples == 0:
            return "none"
        count = "30" if self.samples is None else str(self.samples)
        seed = "sign-off seed" if self.seed is None else f"seed {self.seed}"
        return f"{count}, {seed}"


def jobs():
    work = []
    for block, bench in BENCHES:
        for name, *_ in CORNERS:
            if bench == "mismatch":
                work.append(Job(block, bench, [name]))
            elif bench == "trim" and name in CROSSED_PASSIVES:
                work.append(Job(block, bench, [name], TRIM_SAMPLES, cores=2))
            else:
                work.append(Job(block, bench, [name], 0))
    block = dict((bench, block) for block, bench in BENCHES)["trim"]
    for name in CROSSED_PASSIVES:
        work.append(Job(block, "trim", [name], TRIM_SAMPLES, SECOND_SEED, cores=2))
    work.append(Job(block, "trim", list(SIGNOFF_CORNERS), SIGNOFF_SAMPLES, SECOND_SEED, cores=4))

    # The sampled runs are the longest, so they start first.
    return sorted(work, key=lambda job: job.samples == 0)


def row_limits():
    """Each row's min, max and stretch flag, from the limits file and the configuration."""
    limits = {}
    for name in ("signoff/gibres.limits.toml", "signoff/gibres.toml"):
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            limits[row["name"]] = (row.get("min"), row.get("max"), row.get("stretch", False))
    return limits


def misses(out, limits):
    """Every value of a sampled row outside its limits, from the run's values.csv."""
    values = out / "spec" / "values.csv"
    if not values.is_file():
        return [f"no values.csv in {out.name}"]
    found = []
    with values.open() as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] not in limits:
                raise ValueError(f"{values}: row {entry['row']} is in no configuration")
            low, high, stretch = limits[entry["row"]]
            if "sample" not in entry["where"] or stretch:
                continue
            value = float(entry["value"])
            if (low is not None and value < low) or (high is not None and value > high):
                found.append(f"{entry['row']} at {entry['where']}: {value:.5g} {entry['unit']}")
    return found


def run(job, limits):
    out = FOLDER / job.tag
    cores = str(job.cores)
    draws = [] if job.samples is None else ["--samples", str(job.samples)]
    seed = [] if job.seed is None else ["--seed", str(job.seed)]
    done = subprocess.run(["signoff", "sim", str(CONFIG.relative_to(ROOT)), job.bench,
                           "--corner", ",".join(job.corners), *draws, *seed, "-j", cores,
                           "--out", str(out.relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True)
    (FOLDER / f"{job.tag}.log").write_text(done.stdout + done.stderr)
    notes = [line.strip() for line in (done.stdout + done.stderr).splitlines()
             if "fallback" in line or "ERROR" in line]
    fallbacks = sorted({log.parent.name for log in out.rglob("*.log")
                        if "Transient op started" in log.read_text(errors="replace")})
    if fallbacks:
        notes.append(f"operating point by ngspice's transient fallback in {', '.join(fallbacks)}")
    table = out / "spec" / "table.md"
    rows = []
    if table.is_file():
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 8:
                rows.append((cells[0], cells[1], f"{cells[2]} {cells[3]}".strip(), cells[4], cells[7]))
    if not rows:
        tail = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        rows.append(("(no table)", "", "", "", f"failed: {tail[0]}"))
    return rows, notes, misses(out, limits)


def cell(text):
    return text.replace("|", "/") or "-"


def main():
    write_config()
    work = jobs()
    limits = row_limits()
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(job, limits), work))

    lines = ["GIBRES crossings", "================", "",
             "This file is generated by ``make crossings`` (``python3 -m gibres.crossings``), which runs "
             "each block's shortest bench once with ``signoff sim`` at the crossed corners below, with "
             "gibres_array and gibres_bdpair extracted and the other blocks on the schematic, and records every "
             "result, failures included. The trim bench also runs 16 mismatch samples at the two corners whose "
             "passives are crossed against the process (ss_cold_low and ff_hot_high), once with the sign-off "
             f"run's seeds and once with seed {SECOND_SEED} (``--seed {SECOND_SEED}``), and the trim rows run "
             f"with 30 samples of seed {SECOND_SEED} at the four sign-off corners, so that the trim is shown to "
             "find its code on draws that the sign-off run does not use. It is not part of CI.", "",
             "1 Corners", "---------", "", "The crossed corners are listed below.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Process", "     - Supply", "     - Temperature", "     - Passives"]
    for name, process, vdd, temp, passives in CORNERS:
        lines += [f"   * - {name}", f"     - {process}", f"     - {vdd} V", f"     - {temp} °C",
                  f"     - {passives}"]
    lines += ["", "2 Results", "---------", "",
              "Each row gives the bench's row, its limit, the worst figure and where it fell, the mismatch "
              "draws and the status that signoff printed. Rows that the specification states at the typical "
              "corner alone are run here too and marked as such.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Block", "     - Bench", "     - Draws", "     - Row", "     - Limit",
              "     - Figure", "     - Where", "     - Status"]
    missed = 0
    all_notes, all_misses = [], []
    typical = typical_rows()
    for job, (rows, notes, outside) in zip(work, results):
        for about, limit, figure, where, status in rows:
            if about in typical:
                status = f"{status} (a typical-corner row, for information)"
            elif not status.startswith(("met", "measured")):
                missed += 1
            lines += [f"   * - {cell(job.block)}", f"     - {job.bench}", f"     - {job.draws}",
                      f"     - {cell(about)}", f"     - {cell(limit)}", f"     - {cell(figure)}",
                      f"     - {cell(where)}", f"     - {cell(status)}"]
        where = f"{job.bench} at {', '.join(job.corners)}"
        all_notes += [f"{where}: {note}" for note in notes]
        all_misses += [f"{where}, {job.draws}: {miss}" for miss in outside]
    lines += ["", "3 Samples outside their limits", "------------------------------", ""]
    if all_misses:
        lines += ["Every mismatch sample whose value lies outside its row's limits is listed below.", ""]
        lines += [f"- {miss}" for miss in all_misses]
    else:
        lines.append("No mismatch sample of a gating row lies outside its limits.")
    lines += ["", "4 Notes", "-------", ""]
    if all_notes:
        lines += ["The runs printed the notes below.", ""] + [f"- {note}" for note in all_notes]
    else:
        lines.append("No run printed a transient-fallback note or an error.")
    lines += ["", f"{missed} of the rows above are not met or gave no figure, and {len(all_misses)} "
              "sample values lie outside their limits.", ""]
    RECORD.write_text("\n".join(lines))
    print(f"crossings: {missed} rows not met, {len(all_misses)} sample values outside; "
          f"written to {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
