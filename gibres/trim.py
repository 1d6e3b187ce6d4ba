# ----------------------------------------------------------------------------
# trim.py
# Production trim search and in-situ slave resistance
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["ip/gibres.spice", "ip/gibres_core.spice", "ip/gibres_tune.spice", "bench/lib/fixture.spice"]
TARGET_OHM = 10e6
TRIM_TEMP = 27.0
TRIM_VDD = 1.2
NOMINAL_CODE = 8
CODES = range(16)
VCM = 0.8
INPUT_DIFF = 5e-3
CM_SHIFT = 5e-3

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|undefined parameter", re.I)


class TrimError(RuntimeError):
    """A trim simulation failed or printed nothing usable."""


# ---- decks -----------------------------------------------------------------

def with_conditions(header, temp, vdd):
    """The corner's header moved to another temperature and supply."""
    header, temps = re.subn(r"(?m)^\.temp\s+\S+$", f".temp {temp}", header)
    header, vdds = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}", header)
    if temps != 1 or vdds != 1:
        raise TrimError("header has no single .temp and .param vdd line")
    return header


def circuit(netlist, inp, inn):
    levels = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    return f"""
.include {netlist}
{levels}
.param code={NOMINAL_CODE}

vsup    vdd      0      dc {{vdd}}
vdrp    drive_p  0      dc {inp}
vdrn    drive_n  0      dc {inn}
vmonp   mon_p    vcm    dc  5m
vmonn   mon_n    vcm    dc -5m

xio     vdd inp inn outp outn vcm trim3 trim2 trim1 trim0 drive_p drive_n gibres_fixture
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n gibres
"""


def search_deck(header, netlist):
    steps = "\n".join(f"""alterparam code = {code}
reset
op
let monitor = 0.01/abs(i(vmonp))
echo "monitor_{code} = $&monitor\"""" for code in CODES)
    return f"""GIBRES trim search on the monitor
{header}
{circuit(netlist, VCM, VCM)}
.control
{steps}
.endc
.end
"""


def measure_deck(header, netlist, cases, vdd):
    """In-situ R1 and R2, both sides, for each (label, code, common-mode shift)."""
    steps = []
    for label, code, shift in cases:
        steps.append(f"""alterparam code = {code}
reset
alter vdrp dc = {VCM + shift + INPUT_DIFF / 2}
alter vdrn dc = {VCM + shift - INPUT_DIFF / 2}
op
let current = i(vdrn) - i(vdrp)
let r1 = ((v(inp) - v(xdut.xcore.xp)) - (v(inn) - v(xdut.xcore.xn)))/current
let r2 = ((v(xdut.xcore.xp) - v(outn)) - (v(xdut.xcore.xn) - v(outp)))/current
let well = v(xdut.well)
let headroom = 1000*min(well, {vdd} - well)
echo "r1_{label} = $&r1"
echo "r2_{label} = $&r2"
echo "headroom_{label} = $&headroom\"""")
    return f"""GIBRES in-situ slave resistance
{header}
{circuit(netlist, VCM, VCM)}
.control
{chr(10).join(steps)}
.endc
.end
"""


# ---- simulation ------------------------------------------------------------

def simulate(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise TrimError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(failures[:3])}")
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise TrimError(f"{name}: unparsed value {line.strip()!r}") from None
    return values


def pick(values, prefix, keys):
    missing = [key for key in keys if f"{prefix}_{key}" not in values]
    if missing:
        raise TrimError(f"no {prefix} value for {missing}")
    return {key: values[f"{prefix}_{key}"] for key in keys}


def best_code(monitor):
    """The code whose monitor resistance lies nearest the target."""
    for code, value in monitor.items():
        if not 0 < value < 1e12:
            raise TrimError(f"monitor resistance {value:g} at code {code} is not physical")
    return min(monitor, key=lambda code: (abs(monitor[code] - TARGET_OHM), code))


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"trim: signoff environment incomplete ({error})", file=sys.stderr)
        return 2

    try:
        search = simulate(search_deck(with_conditions(header, TRIM_TEMP, TRIM_VDD), netlist),
                          "trim_search", folder)
        monitor = pick(search, "monitor", CODES)
        code = best_code(monitor)
        cases = [("trimmed", code, 0.0), ("nominal", NOMINAL_CODE, 0.0),
                 ("cm_high", code, CM_SHIFT), ("cm_low", code, -CM_SHIFT)]
        labels = [label for label, _, _ in cases]
        measured = simulate(measure_deck(header, netlist, cases, vdd), "trim_measure", folder)
        r1 = pick(measured, "r1", labels)
        r2 = pick(measured, "r2", labels)
        headroom = pick(measured, "headroom", labels)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"monitor_mohm = {monitor[code] / 1e6:.5f}")
    print(f"monitor_error_pct = {100 * abs(monitor[code] / TARGET_OHM - 1):.3f}")
    print(f"rslave_mohm = {r1['trimmed'] / 1e6:.5f}")
    print(f"untrimmed_mohm = {r1['nominal'] / 1e6:.5f}")
    print(f"well_headroom_mv = {headroom['trimmed']:.2f}")
    for value in (r1["trimmed"], r2["trimmed"]):
        print(f"rfilter_mohm = {value / 1e6:.5f}")
    for label in ("cm_high", "cm_low"):
        print(f"rcm_mohm = {r1[label] / 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
