# ----------------------------------------------------------------------------
# model.py
# Verilog-A model from the blocks, against the transistors
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

from gibres.measure import (MeasureError, amplifier_fit, common_mode_coefficient, corner_frequency,
                            gate_coefficient, read_table, signal_scale, temperature_law)
from gibres.trim import IN_SITU_R1, INPUT_DIFF, ROOT, VCM, TrimError, circuit, simulate

MODULE = "gibres_filter"
CARD_NAME = "gibres_tuned"
TUNE = ROOT / "ip/gibres_tune.spice"

LEVEL_SPAN = 20e-3
GATE_SPAN = 10e-3
SIGNAL_TOP = 60e-3
PROBE_HZ = 1e3
AC_SWEEP = "dec 50 1 100meg"
FIXTURE_LOAD = 2e-12

# R_T of the PTAT in LSB: 22 fixed units, bits 0 to 2, and the bit-3 string
FIXED_UNITS = 22
BIT3_UNITS = 8
LAW_CODES = (0, 15)

TEMPERATURES = (0.0, 27.0, 70.0)
SUPPLIES = (1.1, 1.2, 1.3)
TREF = 27.0
TRIM_TEMP, TRIM_VDD = 27.0, 1.2

# The well servo leaves ma - mb off V_AB by the well's distance from vcm
# over SERVO_GAIN, a few uV. OA1's servo moves ma by OA1_SERVO per volt of
# its output, as the array does about the tuned well. The tune run holds the
# filter op-amp's bias output at about its diode's level.
SERVO_GAIN = 1e5
OA1_SERVO = 0.2
IFD_LEVEL = 0.45

LAW_PARAMETERS = ("tref", "imaster", "imaster_tc1", "imaster_tc2", "rho", "rho_tc1", "rho_tc2",
                  "vab", "vab_tc1", "vab_tc2", "vab_bias", "vab_bias_tc1", "vab_bias_tc2",
                  "ssf", "ssf_tc1", "ssf_tc2")
SHARED_PARAMETERS = ("tmeas", "kcm", "kg", "vsig", "cga", "cgb", "cgg", "rgate",
                     "cfp", "cfn", "cx", "cpx", "cpv", "a0", "fu")
CARD_PARAMETERS = LAW_PARAMETERS + SHARED_PARAMETERS


class ModelError(RuntimeError):
    """A parameter simulation failed or its records could not be read."""


# ---- points ----------------------------------------------------------------

class Point:
    """A comparison of the model's slave resistance with the in-situ R1."""

    def __init__(self, name, temp, vdd, code=None):
        self.name, self.temp, self.vdd, self.code = name, temp, vdd, code

    def code_at(self, trimmed):
        return trimmed if self.code is None else self.code


# The res_trimmed points after the trim, then the ends of the code range at
# the trim's own temperature and supply
COMPARED = (Point("0c_1v1", 0.0, 1.1), Point("0c_1v3", 0.0, 1.3),
            Point("70c_1v1", 70.0, 1.1), Point("70c_1v3", 70.0, 1.3),
            Point("code0", TRIM_TEMP, TRIM_VDD, 0), Point("code15", TRIM_TEMP, TRIM_VDD, 15))

# Recorded beside them for the drift, not judged
RECORDED = (Point("27c_1v1", 27.0, 1.1), Point("27c_1v2", 27.0, 1.2), Point("27c_1v3", 27.0, 1.3))


def label(vdd, temp, code=None):
    text = f"v{vdd * 1e3:.0f}_t{temp:.0f}"
    return text if code is None else f"{text}_c{code}"


def trim_levels(code, vdd):
    return {bit: vdd * ((code >> bit) & 1) for bit in range(4)}


def poly_units(code):
    """Poly LSB of R_T at a code: bits 0 to 2, and with bit 3 its string of BIT3_UNITS scaled by the rest."""
    if not 0 <= code <= 15:
        raise ModelError(f"trim code {code} is outside 0 to 15")
    low = code % 8
    return low + (BIT3_UNITS + low * BIT3_UNITS / FIXED_UNITS if code >= 8 else 0.0)


# ---- transistor chip -------------------------------------------------------

def chip_deck(header, netlist, temp, vdd):
    """Trim search, in-situ R1 at every compared point, then the AC response at the corner."""
    half = INPUT_DIFF / 2
    steps = []
    for point in COMPARED + RECORDED:
        code = "$trim_best" if point.code is None else point.code
        steps.append(f"""option temp = {point.temp:g}
alter vsup dc = {point.vdd:g}
alter v.xio.vcode dc = {code}
op
let current = (i(vdrn) - i(vdrp)) - (i(vsip) - i(vsin))
let r1 = {IN_SITU_R1}
echo "insitu_{point.name} = $&r1"
""")
    return f"""GIBRES model parameters: tuned transistor chip
{header}
{circuit(netlist, drive_ac=True)}
.control
set wr_singlescale
set wr_vecnames

alter vdrp dc = {VCM + half}
alter vdrn dc = {VCM - half}
{chr(10).join(steps)}
option temp = {temp:g}
alter vsup dc = {vdd:g}
alter v.xio.vcode dc = $trim_best
alter vdrp dc = {VCM}
alter vdrn dc = {VCM}
op
ac {AC_SWEEP}
let response = v(outp) - v(outn)
wrdata chip_ac.txt response
.endc
"""


# ---- tuning op-amps, PTAT and bias -----------------------------------------

def tune_deck(header, netlist, codes):
    """OA1, OA2 and the vg replica as wired in gibres_tune, biased by gibres_ptat and gibres_bias.

    OA1 drives the well, which a bench servo turns into ma as the array
    would: ma rises with the well. OA2 holds mb with bo joined to it and
    sinks the master current. ir flows into a node held at ma, and what the
    pair well on ma draws is read apart, so the master's share is ir less it.
    """
    steps = []
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            for code in codes:
                name = label(vdd, temp, code)
                trims = "\n".join(f"alter vtrim{bit} dc = {level:g}" for bit, level in trim_levels(code, vdd).items())
                steps.append(f"""option temp = {temp:g}
alter vsup dc = {vdd:g}
{trims}
op
let vos1 = v(ma) - v(vcms)
let vos2 = v(vcms) - v(mb)
let imaster = i(vir) - i(vpairwell)
let pairwell = i(vpairwell)
let vg = v(vg)
let vb = v(vb)
let ma = v(ma)
let mb = v(mb)
let ioa1 = v(ioa1)
let ioa2 = v(ioa2)
echo "vos1_{name} = $&vos1"
echo "vos2_{name} = $&vos2"
echo "imaster_{name} = $&imaster"
echo "pairwell_{name} = $&pairwell"
echo "vg_{name} = $&vg"
echo "vb_{name} = $&vb"
echo "ma_{name} = $&ma"
echo "mb_{name} = $&mb"
echo "ioa1_{name} = $&ioa1"
echo "ioa2_{name} = $&ioa2"
""")
    return f"""GIBRES model parameters: tuning op-amps, PTAT and bias alone
{header}
.include {netlist}
.include {TUNE}

vsup      vdd      0        dc {SUPPLIES[0]}
vpd       pd       0        dc 0
vtrim3    trim3    0        dc 0
vtrim2    trim2    0        dc 0
vtrim1    trim1    0        dc 0
vtrim0    trim0    0        dc 0
vcm       vcm      0        dc {VCM}
vcms      vcms     0        dc {VCM}
vpgb      pgb      0        dc 0
vifd      ifd      0        dc {IFD_LEVEL}

xptat     vdd 0 trim3 trim2 trim1 trim0 pd iref                      gibres_ptat
xbias     vdd 0 iref ir irep ioa1 ioa2 ifd                           gibres_bias
xtune     vdd 0 vcm vcms iref irep ioa1 ioa2 ma mb vg wo mb pgb vb   gibres_tune

* ---- master ends -------------------------------------------------------------
vir       ir       ir_held  dc 0
bir       ir_held  0        v = v(ma)
bservo    ma_held  0        v = v(vcms) + {OA1_SERVO}*(v(wo) - {VCM})
vpairwell ma_held  ma       dc 0
bmaster   0        mb       i = i(vir) - i(vpairwell)

.control
{chr(10).join(steps)}
.endc
"""


# ---- array alone -------------------------------------------------------------

ARRAY_PORTS = ["r1p", "r2p", "r3p", "r1n", "r2n", "r3n"]


def array_bias(point):
    """Temperature, master current, mb, V_AB and gates of one array point."""
    return f"""option temp = {point['temp']:g}
alter imaster dc = {point['imaster']:.9g}
alter vmb dc = {point['mb']:.9g}
alter vvab dc = {point['vab']:.9g}
alter vvg dc = {point['vg']:.9g}
alter vgate dc = {point['vg']:.9g}"""


def array_deck(header, netlist, points, corner):
    """The master carries I_master with mb held, a servo sets the well for ma - mb = V_AB.

    Each slave then sits between level +/- diff/2 with every gate at vg,
    R1p's on a source of its own for the gate sweep and its capacitance.
    points maps a label to its temperature, I_master, mb, V_AB and vg;
    corner names the one whose channel and gate are swept.
    """
    ammeters = "\n".join(f"va_{name:<4} end_a  {name}_a  dc 0" for name in ARRAY_PORTS)
    ends = " ".join(f"{name}_a {'r1p_b' if name == 'r1p' else 'end_b'}" for name in ARRAY_PORTS)
    steps = []
    for name, point in points.items():
        steps.append(f"""{array_bias(point)}
op
let r1 = {INPUT_DIFF}/i(va_r1p)
let well = v(well)
echo "r1_{name} = $&r1"
echo "well_{name} = $&well\"""")
    point = points[corner]
    currents = "\n".join(f'let current = i(va_{name})\necho "current_{name} = $&current"' for name in ARRAY_PORTS)
    return f"""GIBRES model parameters: gibres_array alone
{header}
.include {netlist}

imaster   0        ma       dc 10n
vmb       mb       0        dc {VCM}
vvab      vab      0        dc 30m
bwell     well     0        v = {VCM} - {SERVO_GAIN:g}*(v(ma) - v(mb) - v(vab))
vvg       vg       0        dc 0
vgate     g1p      0        dc 0  ac 1
vlevel    level    0        dc {VCM}
vdiff     diff     0        dc {INPUT_DIFF}
bend_a    end_a    0        v = v(level) + v(diff)/2
bend_b    end_b    0        v = v(level) - v(diff)/2
vb_r1p    r1p_b    end_b    dc 0
vmona     mon_a    0        dc {VCM}
vmonb     mon_b    0        dc {VCM}
{ammeters}

xarray  well vg vg ma mb {ends} g1p vg vg vg vg vg mon_a mon_b 0 gibres_array

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}

{array_bias(point)}
op
{currents}
dc vlevel {VCM - LEVEL_SPAN} {VCM + LEVEL_SPAN} {LEVEL_SPAN / 8}
wrdata array_level.txt i(va_r1p)
dc vgate {point['vg'] - GATE_SPAN:.9g} {point['vg'] + GATE_SPAN:.9g} {GATE_SPAN / 4:.9g}
wrdata array_gate.txt i(va_r1p)
dc vdiff {SIGNAL_TOP / 4} {SIGNAL_TOP} {SIGNAL_TOP / 4}
wrdata array_signal.txt i(va_r1p)
alter vdiff dc = {INPUT_DIFF}
ac lin 1 {PROBE_HZ} {PROBE_HZ}
wrdata array_gate_ac.txt i(vgate) i(va_r1p) i(vb_r1p)
.endc
"""


# ---- gate bootstrap alone ------------------------------------------------------

BOOT_DRIVES = ("a", "b", "g")


def gateboot_deck(header, netlist, vg, vb):
    """Three copies of gibres_gateboot, each with one of a, b and g driven and the others held."""
    lines = []
    for driven in BOOT_DRIVES:
        for port in BOOT_DRIVES:
            level = f"{vg:.9g}" if port == "g" else f"{VCM}"
            drive = "ac 1" if port == driven else ""
            lines.append(f"v_{driven}_{port}  {driven}_{port}  0  dc {level} {drive}")
        lines.append(f"x_{driven}  {driven}_a {driven}_b {driven}_g vg vb pgb 0 gibres_gateboot")
    prints = " ".join(f"i(v_{driven}_{port})" for driven in BOOT_DRIVES for port in BOOT_DRIVES)
    return f"""GIBRES model parameters: gibres_gateboot alone
{header}
.include {netlist}

vvg   vg   0  dc {vg:.9g}
vvb   vb   0  dc {vb:.9g}
vpgb  pgb  0  dc 0
{chr(10).join(lines)}

.control
set wr_singlescale
set wr_vecnames
op
ac lin 1 {PROBE_HZ} {PROBE_HZ}
wrdata gateboot_ac.txt {prints}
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


# ---- filter op-amp alone -------------------------------------------------------

def fdamp_deck(header, netlist, temp, vdd, code, levels, load):
    """gibres_fdamp biased by gibres_ptat and gibres_bias, its outputs fed back at DC alone.

    The other bias outputs are held at their levels from the tune run, and
    each output carries the fixture's load and its C_F.
    """
    trims = "\n".join(f"vtrim{bit}  trim{bit}  0  dc {level:g}" for bit, level in trim_levels(code, vdd).items())
    return f"""GIBRES model parameters: gibres_fdamp alone
{header}
.include {netlist}
.option temp = {temp:g}

vsup    vdd      0      dc {vdd:g}
vpd     pd       0      dc 0
{trims}
xptat   vdd 0 trim3 trim2 trim1 trim0 pd iref      gibres_ptat
xbias   vdd 0 iref ir irep ioa1 ioa2 ifd           gibres_bias

vir     ir       0      dc {levels['ma']:.9g}
virep   irep     0      dc {levels['vg']:.9g}
vioa1   ioa1     0      dc {levels['ioa1']:.9g}
vioa2   ioa2     0      dc {levels['ioa2']:.9g}
vref    vref     0      dc {VCM}

xfd     vdd 0 vip vin outp outn vref vcms ifd cm cm pd  gibres_fdamp
bcms    vcms     0      v = (v(outp) + v(outn))/2

* ---- DC feedback as through R1 and R2, open in the AC sweep -------------------
* Each input sits halfway between vcm and the opposite output, as x does
* in the filter, so the input common mode is set from outside and the
* amplifier cannot rest with its inputs and outputs at vss.
vin_cm  in_cm    0      dc {VCM}
rfbp    outn     fbp    1g
rinp    in_cm    fbp    1g
lfbp    fbp      vip    1e9
rfbn    outp     fbn    1g
rinn    in_cm    fbn    1g
lfbn    fbn      vin    1e9
cdrp    vip      drive_p  1
cdrn    vin      drive_n  1
vdrp    drive_p  0      dc 0  ac 0.5
vdrn    drive_n  0      dc 0  ac 0.5 180
clp     outp     0      {load:.6g}
cln     outn     0      {load:.6g}

.control
set wr_singlescale
set wr_vecnames
op
ac {AC_SWEEP}
let gain = (v(outp) - v(outn))/(v(vip) - v(vin))
wrdata fdamp_ac.txt gain
.endc
"""


# ---- model -----------------------------------------------------------------

def model_card(name, parameters):
    values = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} {MODULE} {values}"


def supply_card(vdd):
    return f"gibres_{vdd * 10:.0f}v"


def instance_name(point):
    return f"nr_{point.name}"


def model_deck(header, cards, temp, vdd, code):
    """The model in the chip's fixture for the AC response, and one quiet copy per compared point."""
    quiet = []
    for point in COMPARED + RECORDED:
        node = point.name
        quiet.append(f"rsp_{node}  vcm_held  inp_{node}  10k\nrsn_{node}  vcm_held  inn_{node}  10k\n"
                     f"clp_{node}  outp_{node}  0  2p\ncln_{node}  outn_{node}  0  2p\n"
                     f"{instance_name(point)}  inp_{node} inn_{node} outp_{node} outn_{node} "
                     f"{supply_card(point.vdd)} code={point.code_at(code)}")
    steps = []
    for point_temp in sorted({point.temp for point in COMPARED + RECORDED}):
        prints = "\n".join(f'let rslave = @{instance_name(point)}[rslave]\necho "model_{point.name} = $&rslave"'
                           for point in COMPARED + RECORDED if point.temp == point_temp)
        steps.append(f"option temp = {point_temp:g}\nop\n{prints}")
    return f"""GIBRES model: tuned filter response and slave resistance
{header}
{chr(10).join(cards)}

vdrp    drive_p  0      dc {VCM}  ac 0.5
vdrn    drive_n  0      dc {VCM}  ac 0.5 180
rsp     drive_p  inp    10k
rsn     drive_n  inn    10k
clp     outp     0      2p
cln     outn     0      2p
ndut    inp inn outp outn {supply_card(vdd)} code={code}

vheld   vcm_held 0      dc {VCM}
{chr(10).join(quiet)}

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
option temp = {temp:g}
op
let rslave = @ndut[rslave]
echo "model_corner = $&rslave"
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


def gate_network(folder):
    """Coupling of each end to the gate, the gate's own capacitance and its resistance to rest.

    gibres_gateboot gives the bootstrap, the array the gate of R1p's two
    devices; both load the same gate node.
    """
    columns = [f"i(v_{driven}_{port})" for driven in BOOT_DRIVES for port in BOOT_DRIVES]
    boot = read_table(folder / "gateboot_ac.txt", ["frequency"] + columns, min_rows=1)
    omega = 2 * math.pi * boot["frequency"].real[0]

    def boot_current(driven, port):
        return boot[f"i(v_{driven}_{port})"][0]

    boot_a = abs(boot_current("a", "g").imag) / omega
    boot_b = abs(boot_current("b", "g").imag) / omega
    boot_total = abs(boot_current("g", "g").imag) / omega
    conductance = abs(boot_current("g", "g").real)

    array = read_table(folder / "array_gate_ac.txt", ["frequency", "i(vgate)", "i(va_r1p)", "i(vb_r1p)"],
                       min_rows=1)
    omega_array = 2 * math.pi * array["frequency"].real[0]
    array_a = abs(array["i(va_r1p)"][0].imag) / omega_array
    array_b = abs(array["i(vb_r1p)"][0].imag) / omega_array
    array_total = abs(array["i(vgate)"][0].imag) / omega_array

    to_ground = boot_total - boot_a - boot_b + array_total - array_a - array_b
    if min(boot_a, boot_b, array_a, array_b) <= 0 or to_ground < 0:
        raise ModelError("the gate's coupling to its ends exceeds its whole capacitance, or is missing")
    if conductance <= 0:
        raise ModelError("the gate has no path to its rest level")
    return {"cga": boot_a + array_a, "cgb": boot_b + array_b, "cgg": to_ground, "rgate": 1 / conductance}


def channel(folder, small_signal):
    """Common-mode and gate coefficients and signal scale of R1p at the servoed well."""
    level = read_table(folder / "array_level.txt", ["v-sweep", "i(va_r1p)"], min_rows=3)
    kcm = common_mode_coefficient(level["v-sweep"].real, level["i(va_r1p)"].real / INPUT_DIFF)
    gate = read_table(folder / "array_gate.txt", ["v-sweep", "i(va_r1p)"], min_rows=3)
    kg = gate_coefficient(gate["v-sweep"].real, gate["i(va_r1p)"].real / INPUT_DIFF)
    signal = read_table(folder / "array_signal.txt", ["v-sweep", "i(va_r1p)"], min_rows=2)
    vsig = signal_scale(signal["v-sweep"].real, signal["i(va_r1p)"].real, 1 / small_signal)
    return {"kcm": kcm, "kg": kg, "vsig": vsig}


def array_resistances(values):
    currents = need(values, [f"current_{name}" for name in ARRAY_PORTS], "the array run")
    if any(current <= 0 for current in currents):
        raise ModelError("a slave carries no current from end a to end b")
    return {name: INPUT_DIFF / current for name, current in zip(ARRAY_PORTS, currents)}


def tune_points(values, codes):
    """V_AB, I_master, mb, vg and the bias levels at every supply, temperature and code of the tune run."""
    points = {}
    for vdd in SUPPLIES:
        for temp in TEMPERATURES:
            for code in codes:
                name = label(vdd, temp, code)
                vos1, vos2, imaster, pairwell, vg, vb, ma, mb, ioa1, ioa2 = need(
                    values, [f"{key}_{name}" for key in ("vos1", "vos2", "imaster", "pairwell", "vg", "vb",
                                                          "ma", "mb", "ioa1", "ioa2")], "the tune run")
                if not (vos1 > 0 and vos2 > 0 and imaster > 0):
                    raise ModelError(f"the tune run at {name} has V_os1 {vos1:g} V, V_os2 {vos2:g} V "
                                     f"and I_master {imaster:g} A, not a working loop")
                points[(vdd, temp, code)] = {"vab": vos1 + vos2, "vos1": vos1, "vos2": vos2, "imaster": imaster,
                                             "pairwell": pairwell, "vg": vg, "vb": vb, "ma": ma, "mb": mb,
                                             "ioa1": ioa1, "ioa2": ioa2}
    return points


def law_points(tune, slave, vdd, code):
    """Per temperature at one supply: I_master and V_AB at code 0, rho, the bias exponent and ssf."""
    span = poly_units(LAW_CODES[1])
    table = {}
    for temp in TEMPERATURES:
        low, high, trimmed = (tune[(vdd, temp, each)] for each in (*LAW_CODES, code))
        ratio = low["imaster"] / high["imaster"]
        if ratio <= 1:
            raise ModelError(f"I_master does not fall from code 0 to 15 at {label(vdd, temp)}")
        table[temp] = {"imaster": low["imaster"],
                       "rho": FIXED_UNITS * (ratio - 1) / span,
                       "vab": low["vab"],
                       "vab_bias": math.log(high["vab"] / low["vab"]) / math.log(high["imaster"] / low["imaster"]),
                       "ssf": slave[(vdd, temp)] * trimmed["imaster"] / (4 * trimmed["vab"])}
    return table


def law_parameters(table):
    """Polynomial coefficients about TREF through the law's values at every temperature."""
    temps = sorted(table)
    parameters = {"tref": TREF}
    for name in ("imaster", "rho", "vab", "ssf"):
        value, tc1, tc2 = temperature_law(temps, [table[temp][name] for temp in temps], TREF)
        parameters.update({name: value, f"{name}_tc1": tc1, f"{name}_tc2": tc2})
    value, tc1, tc2 = temperature_law(temps, [table[temp]["vab_bias"] for temp in temps], TREF, relative=False)
    parameters.update({"vab_bias": value, "vab_bias_tc1": tc1, "vab_bias_tc2": tc2})
    return parameters


def law(parameters, code, temp):
    """I_master, V_AB, the small-signal factor and the slave resistance, as gibres.va computes them."""
    dt = temp - parameters["tref"]

    def poly(name):
        return parameters[name] * (1 + parameters[f"{name}_tc1"] * dt + parameters[f"{name}_tc2"] * dt * dt)

    i_zero = poly("imaster")
    imaster = i_zero * FIXED_UNITS / (FIXED_UNITS + poly("rho") * poly_units(code))
    exponent = parameters["vab_bias"] + parameters["vab_bias_tc1"] * dt + parameters["vab_bias_tc2"] * dt * dt
    vab = poly("vab") * (imaster / i_zero) ** exponent
    small_signal = poly("ssf")
    return {"imaster": imaster, "vab": vab, "ssf": small_signal, "rslave": 4 * vab / imaster * small_signal}


def error_pct(model, transistors):
    if not (transistors > 0 and model > 0):
        raise ModelError(f"resistance {model:g} ohm against {transistors:g} ohm is not a comparison")
    return 100 * (model / transistors - 1)


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff environment incomplete ({error})", file=sys.stderr)
        return 2
    if temp not in TEMPERATURES or round(vdd, 3) not in SUPPLIES:
        print(f"model: the law is drawn at {TEMPERATURES} C and {SUPPLIES} V, not at {temp:g} C and {vdd:g} V",
              file=sys.stderr)
        return 2
    vdd = round(vdd, 3)

    try:
        chip = simulate(chip_deck(header, netlist, temp, vdd), "chip", folder)
        code = int(round(need(chip, ["trim_code"], "the trim search")[0]))
        insitu = dict(zip([point.name for point in COMPARED + RECORDED],
                          need(chip, [f"insitu_{point.name}" for point in COMPARED + RECORDED], "the chip run")))
        if not all(1e6 < value < 1e8 for value in insitu.values()):
            raise ModelError(f"in-situ R1 {min(insitu.values()):g} ohm to {max(insitu.values()):g} ohm "
                             "is not a tuned chip")

        codes = sorted({*LAW_CODES, code})
        tune = tune_points(simulate(tune_deck(header, netlist, codes), "tune", folder), codes)

        corner = label(vdd, temp)
        points = {label(supply, point_temp): {"temp": point_temp, **tune[(supply, point_temp, code)]}
                  for supply in SUPPLIES for point_temp in TEMPERATURES}
        array = simulate(array_deck(header, netlist, points, corner), "array", folder)
        slave = {(supply, point_temp): need(array, [f"r1_{label(supply, point_temp)}"], "the array run")[0]
                 for supply in SUPPLIES for point_temp in TEMPERATURES}
        alone = array_resistances(array)
        shape = channel(folder, alone["r1p"])

        at_corner = tune[(vdd, temp, code)]
        simulate(gateboot_deck(header, netlist, at_corner["vg"], at_corner["vb"]), "gateboot", folder)
        gate = gate_network(folder)

        simulate(biquad_deck(header, netlist), "biquad", folder)
        caps = capacitances(folder)

        load = FIXTURE_LOAD + (caps["cfp"] + caps["cfn"]) / 2
        simulate(fdamp_deck(header, netlist, temp, vdd, code, at_corner, load), "fdamp", folder)
        amplifier = read_table(folder / "fdamp_ac.txt", ["frequency", "gain"])
        a0, fu = amplifier_fit(amplifier["frequency"].real, amplifier["gain"])

        shared = {"tmeas": temp, **shape, **gate, **caps, "a0": a0, "fu": fu}
        tables = {supply: law_points(tune, slave, supply, code) for supply in SUPPLIES}
        laws = {supply: law_parameters(table) for supply, table in tables.items()}
        cards = {supply: model_card(supply_card(supply), {**laws[supply], **shared}) for supply in SUPPLIES}
        for supply, card in cards.items():
            (folder / f"model_card_{supply_card(supply)}.spice").write_text(card + "\n")
        (folder / "model_card.spice").write_text(model_card(CARD_NAME, {**laws[vdd], **shared}) + "\n")

        model = simulate(model_deck(header, cards.values(), temp, vdd, code), "model", folder,
                         own_models=[supply_card(supply) for supply in SUPPLIES])
        predicted = dict(zip([point.name for point in COMPARED + RECORDED],
                             need(model, [f"model_{point.name}" for point in COMPARED + RECORDED], "the model run")))
        model_corner = need(model, ["model_corner"], "the model run")[0]
        errors = {point.name: error_pct(predicted[point.name], insitu[point.name]) for point in COMPARED + RECORDED}

        chip_ac = read_table(folder / "chip_ac.txt", ["frequency", "response"])
        model_ac = read_table(folder / "model_ac.txt", ["frequency", "response"])
        freq = chip_ac["frequency"].real
        if model_ac["frequency"].size != freq.size or np.any(model_ac["frequency"].real != freq):
            raise ModelError("the model and the chip were swept at different frequencies")
        transistor_fc = corner_frequency(freq, chip_ac["response"])
        model_fc = corner_frequency(freq, model_ac["response"])
    except (TrimError, ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    np.savetxt(folder / "response.txt",
               np.column_stack([freq, 20 * np.log10(np.abs(chip_ac["response"])),
                                20 * np.log10(np.abs(model_ac["response"]))]),
               header="frequency transistor_db model_db", comments="", fmt="%.8g")
    with (folder / "model_r.txt").open("w") as table:
        table.write("point temp vdd code judged model_ohm insitu_ohm error_pct\n")
        for point in COMPARED + RECORDED:
            table.write(f"{point.name} {point.temp:g} {point.vdd:g} {point.code_at(code)} {int(point in COMPARED)} "
                        f"{predicted[point.name]:.6g} {insitu[point.name]:.6g} {errors[point.name]:.4f}\n")

    print(f"trim_code = {code}")
    print(f"transistor_fc_hz = {transistor_fc:.3f}")
    print(f"model_fc_hz = {model_fc:.3f}")
    print(f"fc_error_pct = {100 * abs(model_fc / transistor_fc - 1):.3f}")
    for point in COMPARED:
        print(f"r_error_pct = {abs(errors[point.name]):.3f}")
    print(f"model_rslave_mohm = {model_corner / 1e6:.5f}")
    print(f"vab_mv = {at_corner['vab'] * 1e3:.4f}")
    print(f"imaster_na = {at_corner['imaster'] * 1e9:.4f}")
    print(f"pairwell_pa = {at_corner['pairwell'] * 1e12:.3f}")
    print(f"ssf = {tables[vdd][temp]['ssf']:.5f}")
    print(f"array_r1_mohm = {slave[(vdd, temp)] / 1e6:.5f}")
    print(f"kcm_per_v = {shape['kcm']:.4f}")
    print(f"kg_per_v = {shape['kg']:.4f}")
    print(f"vsig_mv = {shape['vsig'] * 1e3:.4f}")
    print(f"cga_pf = {gate['cga'] * 1e12:.4f}")
    print(f"cgg_pf = {gate['cgg'] * 1e12:.4f}")
    print(f"rgate_gohm = {gate['rgate'] / 1e9:.4f}")
    print(f"cfp_pf = {caps['cfp'] * 1e12:.4f}")
    print(f"cx_pf = {caps['cx'] * 1e12:.4f}")
    print(f"a0_db = {20 * math.log10(a0):.3f}")
    print(f"fu_khz = {fu / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
