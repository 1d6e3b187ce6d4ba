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
CHIP = ROOT / "bench/lib/chip.spice"
TARGET_OHM = 10e6
NOMINAL_CODE = 8
VCM = 0.8
INPUT_DIFF = 5e-3
CM_SHIFT = 5e-3

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|undefined parameter|transient op started", re.I)
MISMATCH_ON = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*1\b", re.I | re.M)
OWN_MODEL_ISSUE = re.compile(r"Model issue on line \d+ :\s*\n\s*\.model\s+(\S+)[^\n]*\n\s*unrecognized parameter \((\w+)\)",
                             re.I)


class TrimError(RuntimeError):
    """A trim simulation failed or printed nothing usable."""


# ---- decks -----------------------------------------------------------------

# In-situ R1 and R2, both sides, once the deck has let current be R1's current
IN_SITU_R1 = "((v(inp) - v(xdut.xp)) - (v(inn) - v(xdut.xn)))/current"
IN_SITU_R2 = "((v(xdut.xp) - v(outn)) - (v(xdut.xn) - v(outp)))/current"


def circuit(netlist, sense_apart=False, drive_ac=False):
    """The chip with its loops joined by shared node names, as in gibres.

    The input sense normally reaches inp and inn through ammeters, so that
    R1's current is the drive current less the sense current. Apart, it has
    drives of its own and draws nothing through inp and inn. With drive_ac the
    drives carry a 1 V differential AC input.
    """
    ac_p, ac_n = ("  ac 0.5", "  ac 0.5 180") if drive_ac else ("", "")
    if sense_apart:
        sense = f"""vdsp    sense_p  0      dc {VCM}
vdsn    sense_n  0      dc {VCM}
rssp    sense_p  sip    10k
rssn    sense_n  sin    10k"""
    else:
        sense = """vsip    inp      sip    dc 0
vsin    inn      sin    dc 0"""
    return f"""
.include {netlist}
.include {CHIP}

vsup    vdd      0      dc {{vdd}}
vdrp    drive_p  0      dc {VCM}{ac_p}
vdrn    drive_n  0      dc {VCM}{ac_n}
vpd     pd       0      dc 0

xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd
+       well well mb mb outp outn cmi cmi sip sin gibres_core
{sense}
"""


def measure_deck(header, netlist, cases, vdd, sense_apart=False):
    """Trim search, then in-situ R1 and R2, both sides, for each (label, code, common-mode shift)."""
    if sense_apart:
        sense_current = "0"
        drives = ["vdrp", "vdrn", "vdsp", "vdsn"]
    else:
        sense_current = "(i(vsip) - i(vsin))"
        drives = ["vdrp", "vdrn"]
    steps = []
    for label, code, shift in cases:
        alters = "\n".join(f"alter {name} dc = {VCM + shift + (INPUT_DIFF if name.endswith('p') else -INPUT_DIFF) / 2}"
                           for name in drives)
        steps.append(f"""alter v.xio.vcode dc = {code}
{alters}
op
let current = (i(vdrn) - i(vdrp)) - {sense_current}
let r1 = {IN_SITU_R1}
let r2 = {IN_SITU_R2}
let well = v(well)
let headroom = 1000*min(well, {vdd} - well)
let out_cm = 1000*((v(outp) + v(outn))/2 - {VCM})
echo "r1_{label} = $&r1"
echo "r2_{label} = $&r2"
echo "headroom_{label} = $&headroom"
echo "out_cm_{label} = $&out_cm\"""")
    return f"""GIBRES trim search and in-situ slave resistance
{header}
{circuit(netlist, sense_apart)}
.control
echo "monitor_trimmed = $trim_monitor"
{chr(10).join(steps)}
.endc
.end
"""


# ---- simulation ------------------------------------------------------------

def mismatch_sample(header):
    """True when the header switches the kit's mismatch on, as in a sample run."""
    return bool(MISMATCH_ON.search(header))


def simulate(deck_text, name, folder, own_models=()):
    """Run a deck and read its "name = value" lines.

    ngspice only warns when a model card holds a parameter that the model does
    not know, and keeps the default. Such a parameter on one of own_models
    fails the run. The kit's own cards carry a few (tref on the diffusion
    resistors), which are left alone.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line for line in log.splitlines() if FAILURE.search(line)]
    failures += [f"{model} ignores {parameter}" for model, parameter in OWN_MODEL_ISSUE.findall(log)
                 if model.lower() in {own.lower() for own in own_models}]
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


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"trim: signoff environment incomplete ({error})", file=sys.stderr)
        return 2

    cases = [("trimmed", "$trim_best", 0.0), ("nominal", NOMINAL_CODE, 0.0),
             ("cm_high", "$trim_best", CM_SHIFT), ("cm_low", "$trim_best", -CM_SHIFT)]
    labels = [label for label, _, _ in cases]
    try:
        measured = simulate(measure_deck(header, netlist, cases, vdd), "trim", folder)
        if "trim_code" not in measured or not 0 < measured.get("monitor_trimmed", -1) < 1e12:
            raise TrimError("the trim search printed no code or no physical monitor resistance")

        r1 = pick(measured, "r1", labels)
        r2 = pick(measured, "r2", labels)
        headroom = pick(measured, "headroom", labels)
        out_cm = pick(measured, "out_cm", ["trimmed"])["trimmed"]

        # The apart run holds the code of the first, because two codes can lie
        # equally near 10 Mohm and the search may then tip either way. No row
        # judges sense_apart on a mismatch sample, so a sample skips it.
        r1_apart = None
        if not mismatch_sample(header):
            same_code = [("trimmed", f"{measured['trim_code']:.0f}", 0.0)]
            apart = simulate(measure_deck(header, netlist, same_code, vdd, sense_apart=True), "trim_apart", folder)
            r1_apart = pick(apart, "r1", ["trimmed"])["trimmed"]
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    monitor = measured["monitor_trimmed"]
    print(f"trim_code = {measured['trim_code']:.0f}")
    print(f"monitor_mohm = {monitor / 1e6:.5f}")
    print(f"monitor_error_pct = {100 * abs(monitor / TARGET_OHM - 1):.3f}")
    print(f"rslave_mohm = {r1['trimmed'] / 1e6:.5f}")
    print(f"untrimmed_mohm = {r1['nominal'] / 1e6:.5f}")
    print(f"well_headroom_mv = {headroom['trimmed']:.2f}")
    print(f"out_cm_mv = {out_cm:.4f}")
    for value in (r1["trimmed"], r2["trimmed"]):
        print(f"rfilter_mohm = {value / 1e6:.5f}")
    print(f"r1_mohm = {r1['trimmed'] / 1e6:.5f}")
    print(f"r2_mohm = {r2['trimmed'] / 1e6:.5f}")
    for label in ("cm_high", "cm_low"):
        print(f"rcm_mohm = {r1[label] / 1e6:.5f}")
    if r1_apart is not None:
        print(f"sense_apart_pct = {100 * (r1['trimmed'] / r1_apart - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
