# ----------------------------------------------------------------------------
# model.py
# Verilog-A model parameters and its -3 dB corner
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

from gibres.measure import (MeasureError, amplifier_fit, common_mode_coefficient,
                            corner_frequency, read_table, signal_scale)
from gibres.trim import IN_SITU_R1, IN_SITU_R2, INPUT_DIFF, VCM, TrimError, circuit, simulate

MODULE = "gibres_filter"
CARD_NAME = "gibres_tuned"
LEVEL_SPAN = 20e-3
SIGNAL_TOP = 60e-3
PROBE_HZ = 1e3
AC_SWEEP = "dec 50 1 100meg"
SIDES = {"p": ("xp", "vip", "outn"), "n": ("xn", "vin", "outp")}


class ModelError(RuntimeError):
    """A parameter simulation failed or its records could not be read."""


# ---- transistor chip -------------------------------------------------------

def chip_deck(header, netlist):
    """Trim search, in-situ R1 and R2, the tuned well and gate, and the AC response."""
    half = INPUT_DIFF / 2
    return f"""GIBRES model parameters: tuned transistor chip
{header}
{circuit(netlist, drive_ac=True)}
.control
set wr_singlescale
set wr_vecnames

alter vdrp dc = {VCM + half}
alter vdrn dc = {VCM - half}
op
let current = (i(vdrn) - i(vdrp)) - (i(vsip) - i(vsin))
let r1 = {IN_SITU_R1}
let r2 = {IN_SITU_R2}
echo "r1_ohm = $&r1"
echo "r2_ohm = $&r2"

alter vdrp dc = {VCM}
alter vdrn dc = {VCM}
op
let well_v = v(well)
let vg_v = v(xdut.vg)
let level_v = (v(xdut.xp) + v(xdut.xn))/2
echo "well_v = $&well_v"
echo "vg_v = $&vg_v"
echo "level_v = $&level_v"

ac {AC_SWEEP}
let response = v(outp) - v(outn)
let amplifier_in = v(xdut.vip) - v(xdut.vin)
wrdata chip_ac.txt response amplifier_in
.endc
"""


# ---- array alone -------------------------------------------------------------

ARRAY_PORTS = ["r1p", "r2p", "r3p", "r1n", "r2n", "r3n"]


def array_deck(header, netlist, well, gate, level):
    """Each slave between level +/- diff/2 with the well and gate held at their tuned values."""
    ammeters = "\n".join(f"va_{name:<4} end_a  {name}_a  dc 0" for name in ARRAY_PORTS)
    ends = " ".join(f"{name}_a end_b" for name in ARRAY_PORTS)
    currents = "\n".join(f'let current = i(va_{name})\necho "current_{name} = $&current"' for name in ARRAY_PORTS)
    return f"""GIBRES model parameters: gibres_array alone
{header}
.include {netlist}

vwell   well     0      dc {well}
vgate   vg       0      dc {gate}
vlevel  level    0      dc {level}
vdiff   diff     0      dc {INPUT_DIFF}
bend_a  end_a    0      v = v(level) + v(diff)/2
bend_b  end_b    0      v = v(level) - v(diff)/2
vmaster ma       mb     dc 0
vmb     mb       0      dc {level}
vmona   mon_a    0      dc {level}
vmonb   mon_b    0      dc {level}
{ammeters}

xarray  well vg vg ma mb {ends} vg vg vg vg vg vg mon_a mon_b 0 gibres_array

.control
set wr_singlescale
set wr_vecnames
op
{currents}
dc vlevel {level - LEVEL_SPAN} {level + LEVEL_SPAN} {LEVEL_SPAN / 8}
wrdata array_level.txt i(va_r1p)
alter vlevel dc = {level}
dc vdiff {SIGNAL_TOP / 60} {SIGNAL_TOP} {SIGNAL_TOP / 60}
wrdata array_signal.txt i(va_r1p)
.endc
"""


# ---- capacitor network alone -------------------------------------------------

BIQUAD_PORTS = ["xp", "xn", "vip", "vin", "outp", "outn"]


def biquad_deck(header, netlist):
    """One copy of gibres_biquad for each driven node, every port on its own source."""
    lines = []
    for driven in ("xp", "xn", "vip", "vin"):
        for port in BIQUAD_PORTS:
            drive = "ac 1" if port == driven else ""
            lines.append(f"v_{driven}_{port:<5} {driven}_{port:<5} 0  dc {VCM} {drive}")
        lines.append(f"x_{driven} {' '.join(f'{driven}_{port}' for port in BIQUAD_PORTS)} gibres_biquad")
    prints = " ".join(f"i(v_{driven}_{port})" for driven in ("xp", "xn", "vip", "vin") for port in BIQUAD_PORTS)
    return f"""GIBRES model parameters: gibres_biquad alone
{header}
.include {netlist}

{chr(10).join(lines)}

.control
set wr_singlescale
set wr_vecnames
ac lin 1 {PROBE_HZ} {PROBE_HZ}
wrdata biquad_ac.txt {prints}
.endc
"""


# ---- model -----------------------------------------------------------------

def model_card(name, parameters):
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} {MODULE} {values}"


def model_deck(header, card):
    """The model in the chip's fixture: 10 kohm sources and 2 pF loads."""
    return f"""GIBRES model: tuned filter response
{header}
{card}

vdrp    drive_p  0      dc {VCM}  ac 0.5
vdrn    drive_n  0      dc {VCM}  ac 0.5 180
rsp     drive_p  inp    10k
rsn     drive_n  inn    10k
clp     outp     0      2p
cln     outn     0      2p
ndut    inp inn outp outn {CARD_NAME}

.control
set wr_singlescale
set wr_vecnames
op
ac {AC_SWEEP}
let response = v(outp) - v(outn)
wrdata model_ac.txt response
.endc
"""


# ---- parameters from the records ---------------------------------------------

def need(values, names, what):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{what} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def capacitances(folder):
    """C_F per side, C_X, and each node's capacitance to ground, from the driven currents."""
    columns = [f"i(v_{driven}_{port})" for driven in ("xp", "xn", "vip", "vin") for port in BIQUAD_PORTS]
    table = read_table(folder / "biquad_ac.txt", ["frequency"] + columns, min_rows=1)
    omega = 2 * math.pi * table["frequency"].real[0]

    def coupling(driven, port):
        return abs(table[f"i(v_{driven}_{port})"][0]) / omega

    def to_ground(driven):
        others = sum(coupling(driven, port) for port in BIQUAD_PORTS if port != driven)
        return max(0.0, coupling(driven, driven) - others)

    cx = (coupling("xp", "xn") + coupling("xn", "xp")) / 2
    return {"cfp": coupling("vip", "outn"), "cfn": coupling("vin", "outp"), "cx": cx,
            "cpx": (to_ground("xp") + to_ground("xn")) / 2,
            "cpv": (to_ground("vip") + to_ground("vin")) / 2}


def channel(folder, small_signal):
    """Common-mode coefficient and signal scale of R1p at the tuned well and gate."""
    level = read_table(folder / "array_level.txt", ["v-sweep", "i(va_r1p)"], min_rows=3)
    kcm = common_mode_coefficient(level["v-sweep"].real, level["i(va_r1p)"].real / INPUT_DIFF)
    signal = read_table(folder / "array_signal.txt", ["v-sweep", "i(va_r1p)"], min_rows=3)
    vsig = signal_scale(signal["v-sweep"].real, signal["i(va_r1p)"].real, 1 / small_signal)
    return kcm, vsig


def array_resistances(values):
    currents = need(values, [f"current_{name}" for name in ARRAY_PORTS], "the array run")
    if any(current <= 0 for current in currents):
        raise ModelError("a slave carries no current from end a to end b")
    return {name: INPUT_DIFF / current for name, current in zip(ARRAY_PORTS, currents)}


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"model: signoff environment incomplete ({error})", file=sys.stderr)
        return 2

    try:
        chip = simulate(chip_deck(header, netlist), "chip", folder)
        r1, r2, well, gate, level = need(chip, ["r1_ohm", "r2_ohm", "well_v", "vg_v", "level_v"], "the chip run")
        code = need(chip, ["trim_code"], "the trim search")[0]
        if not (1e6 < r1 < 1e8 and 1e6 < r2 < 1e8):
            raise ModelError(f"in-situ R1 {r1:g} ohm and R2 {r2:g} ohm are not a tuned chip")

        alone = array_resistances(simulate(array_deck(header, netlist, well, gate, level), "array", folder))
        kcm, vsig = channel(folder, alone["r1p"])

        simulate(biquad_deck(header, netlist), "biquad", folder)
        caps = capacitances(folder)

        # The response is the amplifier's output too, since the drive is 1 V.
        chip_ac = read_table(folder / "chip_ac.txt", ["frequency", "response", "amplifier_in"])
        freq = chip_ac["frequency"].real
        a0, fu = amplifier_fit(freq, chip_ac["response"] / chip_ac["amplifier_in"])
        transistor_fc = corner_frequency(freq, chip_ac["response"])

        # R3 carries no DC current in use, so its in-situ value is R1's scaled
        # by their ratio in the array alone.
        r3 = r1 * (alone["r3p"] + alone["r3n"]) / (alone["r1p"] + alone["r1n"])
        parameters = {"r1": r1, "r2": r2, "r3": r3, "kcm": kcm, "vsig": vsig, **caps, "a0": a0, "fu": fu}
        card = model_card(CARD_NAME, parameters)
        (folder / "model_card.spice").write_text(card + "\n")

        simulate(model_deck(header, card), "model", folder, own_models=[CARD_NAME])
        model_ac = read_table(folder / "model_ac.txt", ["frequency", "response"])
        if model_ac["frequency"].size != freq.size or np.any(model_ac["frequency"].real != freq):
            raise ModelError("the model and the chip were swept at different frequencies")
        model_fc = corner_frequency(freq, model_ac["response"])
    except (TrimError, ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    np.savetxt(folder / "response.txt",
               np.column_stack([freq, 20 * np.log10(np.abs(chip_ac["response"])),
                                20 * np.log10(np.abs(model_ac["response"]))]),
               header="frequency transistor_db model_db", comments="", fmt="%.8g")

    print(f"trim_code = {code:.0f}")
    print(f"transistor_fc_hz = {transistor_fc:.3f}")
    print(f"model_fc_hz = {model_fc:.3f}")
    print(f"fc_error_pct = {100 * abs(model_fc / transistor_fc - 1):.3f}")
    print(f"r1_mohm = {r1 / 1e6:.5f}")
    print(f"r2_mohm = {r2 / 1e6:.5f}")
    print(f"r3_mohm = {r3 / 1e6:.5f}")
    print(f"kcm_per_v = {kcm:.4f}")
    print(f"vsig_mv = {vsig * 1e3:.4f}")
    print(f"cfp_pf = {caps['cfp'] * 1e12:.4f}")
    print(f"cfn_pf = {caps['cfn'] * 1e12:.4f}")
    print(f"cx_pf = {caps['cx'] * 1e12:.4f}")
    print(f"a0_db = {20 * math.log10(a0):.3f}")
    print(f"fu_khz = {fu / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
