# ----------------------------------------------------------------------------
# test_model.py
# Model parameter fits, tuning law and the model bench's inputs
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from gibres import model
from gibres.measure import (MeasureError, amplifier_fit, common_mode_coefficient, corner_frequency,
                            gate_coefficient, read_table, signal_scale, temperature_law)
from gibres.trim import TrimError, simulate

FREQ = np.logspace(0, 8, 401)


def butterworth(freq, corner, gain=1.0):
    s = 1j * freq / corner
    return gain / (s * s + math.sqrt(2) * s + 1)


def one_pole(freq, dc_gain, unity):
    return dc_gain / (1 + 1j * freq * dc_gain / unity)


# ---- corner frequency ------------------------------------------------------

@pytest.mark.parametrize("corner", [500.0, 1000.0, 2000.0])
def test_corner_of_butterworth(corner):
    assert corner_frequency(FREQ, butterworth(FREQ, corner, gain=-0.9)) == pytest.approx(corner, rel=2e-3)


def test_corner_of_first_order_section():
    response = 1 / (1 + 1j * FREQ / 300.0)
    assert corner_frequency(FREQ, response) == pytest.approx(300.0, rel=2e-3)


def test_corner_rejects_bad_responses():
    with pytest.raises(MeasureError):
        corner_frequency(FREQ, np.ones(FREQ.size))
    with pytest.raises(MeasureError):
        corner_frequency(FREQ[::-1], butterworth(FREQ, 1e3)[::-1])
    with pytest.raises(MeasureError):
        corner_frequency(FREQ[:10], butterworth(FREQ, 1e3))
    with pytest.raises(MeasureError):
        corner_frequency(FREQ, np.where(FREQ > 1e3, np.nan, 1.0))


# ---- amplifier -------------------------------------------------------------

@pytest.mark.parametrize("dc_gain, unity", [(2e3, 1e5), (5e4, 3e6)])
def test_amplifier_one_pole(dc_gain, unity):
    found_gain, found_unity = amplifier_fit(FREQ, one_pole(FREQ, dc_gain, unity))
    assert found_gain == pytest.approx(dc_gain, rel=1e-3)
    assert found_unity == pytest.approx(unity, rel=1e-2)


def test_amplifier_unity_from_second_pole():
    gain = one_pole(FREQ, 1e4, 1e6) / (1 + 1j * FREQ / 1e6)
    found_gain, found_unity = amplifier_fit(FREQ, gain)
    assert found_gain == pytest.approx(1e4, rel=1e-3)
    assert found_unity == pytest.approx(1e6 * math.sqrt((math.sqrt(5) - 1) / 2), rel=1e-2)


def test_amplifier_rejects_inverted_or_late_records():
    with pytest.raises(MeasureError):
        amplifier_fit(FREQ, -one_pole(FREQ, 2e3, 1e5))
    with pytest.raises(MeasureError):
        amplifier_fit(FREQ[200:], one_pole(FREQ[200:], 2e3, 1e5))
    with pytest.raises(MeasureError):
        amplifier_fit(FREQ[:100], one_pole(FREQ[:100], 2e3, 1e5))


# ---- channel ---------------------------------------------------------------

def test_common_mode_coefficient_known_slope():
    level = np.linspace(0.78, 0.82, 17)
    assert common_mode_coefficient(level, 1e-7 * np.exp(33.0 * (level - 0.8))) == pytest.approx(33.0)
    assert common_mode_coefficient(level, 1e-7 * np.exp(-16.0 * (level - 0.8))) == pytest.approx(-16.0)


def test_common_mode_coefficient_rejects_bad_input():
    with pytest.raises(MeasureError):
        common_mode_coefficient([0.8, 0.81], [1e-7, 2e-7])
    with pytest.raises(MeasureError):
        common_mode_coefficient([0.8, 0.81, 0.82], [1e-7, 0.0, 2e-7])
    with pytest.raises(MeasureError):
        common_mode_coefficient([0.8, 0.8, 0.8], [1e-7, 1e-7, 1e-7])


def test_gate_coefficient_known_slope_and_sign():
    gate = np.linspace(0.09, 0.11, 9)
    assert gate_coefficient(gate, 1e-7 * np.exp(-25.5 * (gate - 0.1))) == pytest.approx(25.5)
    with pytest.raises(MeasureError):
        gate_coefficient(gate, 1e-7 * np.exp(25.5 * (gate - 0.1)))
    with pytest.raises(MeasureError):
        gate_coefficient(gate[:2], [1e-7, 0.9e-7])


@pytest.mark.parametrize("scale", [0.026, 0.035, 0.07])
def test_signal_scale_known_sinh(scale):
    voltage = np.linspace(1e-3, 60e-3, 60)
    current = 2 * scale / 10e6 * np.sinh(voltage / (2 * scale))
    assert signal_scale(voltage, current, 1 / 10e6) == pytest.approx(scale, rel=1e-6)


def test_signal_scale_rejects_linear_and_garbled():
    voltage = np.linspace(1e-3, 60e-3, 60)
    with pytest.raises(MeasureError):
        signal_scale(voltage, voltage / 10e6, 1 / 10e6)
    with pytest.raises(MeasureError):
        signal_scale(voltage, 0.5 * voltage / 10e6, 1 / 10e6)
    with pytest.raises(MeasureError):
        signal_scale(voltage, np.full(60, np.nan), 1 / 10e6)
    with pytest.raises(MeasureError):
        signal_scale(voltage[:5], voltage / 10e6, 1 / 10e6)


# ---- temperature law -------------------------------------------------------

def test_temperature_law_recovers_a_quadratic():
    temps = [0.0, 27.0, 70.0]
    values = [12e-9 * (1 + 2e-3 * (t - 27) - 4e-6 * (t - 27) ** 2) for t in temps]
    value, tc1, tc2 = temperature_law(temps, values, 27.0)
    assert value == pytest.approx(12e-9)
    assert tc1 == pytest.approx(2e-3)
    assert tc2 == pytest.approx(-4e-6)
    assert temperature_law(temps[::-1], values[::-1], 27.0) == pytest.approx((value, tc1, tc2))


def test_temperature_law_absolute_and_off_reference():
    temps = [0.0, 27.0, 70.0]
    values = [-0.08 + 1e-3 * (t - 20) for t in temps]
    value, tc1, tc2 = temperature_law(temps, values, 20.0, relative=False)
    assert value == pytest.approx(-0.08)
    assert tc1 == pytest.approx(1e-3)
    assert tc2 == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("temps, values", [
    ([0.0, 27.0], [1.0, 1.1]),
    ([0.0, 27.0, 27.0], [1.0, 1.1, 1.2]),
    ([0.0, 27.0, 70.0], [1.0, float("nan"), 1.2]),
    ([0.0, 27.0, 70.0], [-1.0, -1.1, -1.2]),
])
def test_temperature_law_rejects_bad_input(temps, values):
    with pytest.raises(MeasureError):
        temperature_law(temps, values, 27.0)


# ---- tuning law ------------------------------------------------------------

def test_poly_units_of_the_trim():
    assert model.poly_units(0) == 0
    assert model.poly_units(7) == 7
    assert model.poly_units(8) == 8
    assert model.poly_units(15) == pytest.approx(7 + 8 + 7 * 8 / 22)
    with pytest.raises(model.ModelError):
        model.poly_units(16)


def test_trim_step_is_at_most_one_in_22():
    units = [model.FIXED_UNITS + model.poly_units(code) for code in range(16)]
    steps = [units[code + 1] / units[code] - 1 for code in range(15)]
    assert min(steps) > 0
    assert max(steps) == pytest.approx(1 / 22)


def known_law(temp, code, vdd=1.2):
    """A chip whose blocks follow the law exactly: I_master, V_AB and the slave's resistance."""
    dt = temp - 27
    i_zero = 17.5e-9 * (1 + 2.5e-3 * dt) * vdd / 1.2
    rho = 1.02 - 1.1e-3 * dt
    imaster = i_zero * 22 / (22 + rho * model.poly_units(code))
    vab = 31.6e-3 * (1 + 1.1e-3 * dt + 3e-6 * dt * dt) * (imaster / i_zero) ** (-0.08 + 4e-4 * dt)
    ssf = 1.065 + 2e-4 * dt
    return imaster, vab, 4 * vab / imaster * ssf


def known_tune(code):
    codes = sorted({*model.LAW_CODES, code})
    tune = {}
    for vdd in model.SUPPLIES:
        for temp in model.TEMPERATURES:
            for each in codes:
                imaster, vab, _ = known_law(temp, each, vdd)
                tune[(vdd, temp, each)] = {"imaster": imaster, "vab": vab}
    slave = {(vdd, temp): known_law(temp, code, vdd)[2] for vdd in model.SUPPLIES for temp in model.TEMPERATURES}
    return tune, slave


@pytest.mark.parametrize("code", [5, 11])
def test_law_recovers_the_blocks(code):
    tune, slave = known_tune(code)
    parameters = model.law_parameters(model.law_points(tune, slave, 1.2, code))
    assert parameters["imaster"] == pytest.approx(17.5e-9)
    assert parameters["rho"] == pytest.approx(1.02)
    assert parameters["vab"] == pytest.approx(31.6e-3)
    assert parameters["vab_bias"] == pytest.approx(-0.08)
    assert parameters["ssf"] == pytest.approx(1.065)
    for temp in (0.0, 27.0, 45.0, 70.0):
        for each in (0, code, 15):
            assert model.law(parameters, each, temp)["rslave"] == pytest.approx(known_law(temp, each)[2], rel=1e-9)


def test_law_resistance_follows_code_and_supply():
    tune, slave = known_tune(7)
    low = model.law_parameters(model.law_points(tune, slave, 1.1, 7))
    high = model.law_parameters(model.law_points(tune, slave, 1.3, 7))
    assert model.law(low, 15, 27.0)["rslave"] > 1.7 * model.law(low, 0, 27.0)["rslave"]
    assert model.law(high, 7, 27.0)["imaster"] == pytest.approx(model.law(low, 7, 27.0)["imaster"] * 1.3 / 1.1)


def test_law_rejects_a_current_that_rises_with_the_code():
    tune, slave = known_tune(7)
    for temp in model.TEMPERATURES:
        low, high = tune[(1.2, temp, 0)], tune[(1.2, temp, 15)]
        tune[(1.2, temp, 0)], tune[(1.2, temp, 15)] = high, low
    with pytest.raises(model.ModelError):
        model.law_points(tune, slave, 1.2, 7)


def test_error_pct_sign_and_size():
    assert model.error_pct(11e6, 10e6) == pytest.approx(10.0)
    assert model.error_pct(10e6, 11e6) == pytest.approx(-100 / 11)
    with pytest.raises(model.ModelError):
        model.error_pct(10e6, 0.0)


# ---- bench records -------------------------------------------------------------

def tune_values(codes, **change):
    values = {}
    for vdd in model.SUPPLIES:
        for temp in model.TEMPERATURES:
            for code in codes:
                name = model.label(vdd, temp, code)
                for key, value in {"vos1": 15.9e-3, "vos2": 15.0e-3, "imaster": 13e-9, "pairwell": 7e-12,
                                   "vg": 0.1, "vb": 0.42, "ma": 0.816, "mb": 0.785, "ioa1": 0.75,
                                   "ioa2": 0.75, **change}.items():
                    values[f"{key}_{name}"] = value
    return values


def test_tune_points_read_every_point():
    points = model.tune_points(tune_values([0, 7, 15]), [0, 7, 15])
    assert len(points) == 3 * 3 * 3
    assert points[(1.1, 70.0, 7)]["vab"] == pytest.approx(30.9e-3)


def test_tune_points_missing_or_dead_fail():
    values = tune_values([0, 7, 15])
    del values[f"imaster_{model.label(1.3, 0.0, 15)}"]
    with pytest.raises(model.ModelError):
        model.tune_points(values, [0, 7, 15])
    with pytest.raises(model.ModelError):
        model.tune_points(tune_values([0, 7, 15], vos2=-15e-3), [0, 7, 15])


def write_ac(path, columns):
    names, values = ["frequency", "frequency"], [1e3, 0.0]
    for name, current in columns.items():
        names += [name, name]
        values += [current.real, current.imag]
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.9e}" for value in values) + "\n")


def test_gate_network_from_driven_currents(tmp_path):
    omega = 2 * math.pi * 1e3
    boot = {f"i(v_{driven}_{port})": 0j for driven in model.BOOT_DRIVES for port in model.BOOT_DRIVES}
    boot["i(v_a_g)"] = -1j * omega * 0.98e-12
    boot["i(v_b_g)"] = -1j * omega * 0.97e-12
    boot["i(v_g_g)"] = -(1 / 1.05e9 + 1j * omega * 1.97e-12)
    write_ac(tmp_path / "gateboot_ac.txt", boot)
    write_ac(tmp_path / "array_gate_ac.txt", {"i(vgate)": -1j * omega * 0.29e-12, "i(va_r1p)": 1j * omega * 0.06e-12,
                                              "i(vb_r1p)": -1j * omega * 0.06e-12})
    gate = model.gate_network(tmp_path)
    assert gate["cga"] == pytest.approx(1.04e-12)
    assert gate["cgb"] == pytest.approx(1.03e-12)
    assert gate["cgg"] == pytest.approx(0.02e-12 + 0.17e-12)
    assert gate["rgate"] == pytest.approx(1.05e9)


def test_gate_network_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.gate_network(tmp_path)
    omega = 2 * math.pi * 1e3
    boot = {f"i(v_{driven}_{port})": 0j for driven in model.BOOT_DRIVES for port in model.BOOT_DRIVES}
    boot["i(v_a_g)"] = -1j * omega * 3e-12
    boot["i(v_b_g)"] = -1j * omega * 3e-12
    boot["i(v_g_g)"] = -(1e-9 + 1j * omega * 2e-12)
    write_ac(tmp_path / "gateboot_ac.txt", boot)
    write_ac(tmp_path / "array_gate_ac.txt", {"i(vgate)": -1j * omega * 0.29e-12, "i(va_r1p)": 1j * omega * 0.06e-12,
                                              "i(vb_r1p)": -1j * omega * 0.06e-12})
    with pytest.raises(model.ModelError):
        model.gate_network(tmp_path)


def test_capacitances_from_driven_currents(tmp_path):
    omega = 2 * math.pi * 1e3
    couplings = {("vip", "outn"): 7.5e-12, ("vin", "outp"): 6.0e-12,
                 ("xp", "xn"): 16.9e-12, ("xn", "xp"): 16.9e-12}
    columns = {}
    for driven in ("xp", "xn", "vip", "vin"):
        for port in model.BIQUAD_PORTS:
            if port == driven:
                current = sum(c for (d, _), c in couplings.items() if d == driven) + 0.1e-12
            else:
                current = couplings.get((driven, port), 0.0)
            columns[f"i(v_{driven}_{port})"] = 1j * omega * current
    write_ac(tmp_path / "biquad_ac.txt", columns)
    caps = model.capacitances(tmp_path)
    assert caps["cfp"] == pytest.approx(7.5e-12)
    assert caps["cfn"] == pytest.approx(6.0e-12)
    assert caps["cx"] == pytest.approx(16.9e-12)
    assert caps["cpx"] == pytest.approx(0.1e-12)


def test_capacitances_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.capacitances(tmp_path)


def test_need_names_missing_figures():
    assert model.need({"a": 1.0, "b": 2.0}, ["b", "a"], "run") == [2.0, 1.0]
    with pytest.raises(model.ModelError):
        model.need({"a": 1.0}, ["a", "b"], "run")


def test_main_needs_signoff_environment(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 2


def test_main_refuses_a_temperature_off_the_law(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "50", "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(name, value)
    assert model.main() == 2


# ---- Verilog-A model -------------------------------------------------------

@pytest.fixture(scope="module")
def compiled(compiled_model):
    return compiled_model


def card_parameters(**values):
    tune, slave = known_tune(7)
    parameters = model.law_parameters(model.law_points(tune, slave, 1.2, 7))
    parameters.update({"tmeas": 27.0, "kcm": 30.0, "kg": 25.0, "vsig": 0.03, "cga": 0.0, "cgb": 0.0,
                       "cgg": 0.2e-12, "rgate": 1e9, "cfp": 7.5e-12, "cfn": 7.5e-12, "cx": 16.9e-12,
                       "cpx": 0.0, "cpv": 0.0, "a0": 1e6, "fu": 1e9})
    parameters.update(values)
    return parameters


def model_run(compiled, folder, code=7, temp=27.0, **values):
    """The model bench's deck on one card for every supply: the corner and every compared point."""
    cards = [model.model_card(model.supply_card(vdd), card_parameters(**values)) for vdd in model.SUPPLIES]
    deck = model.model_deck(f".control\npre_osdi {compiled}\n.endc\n", cards, temp, 1.2, code)
    printed = simulate(deck, "model", folder, own_models=[model.supply_card(vdd) for vdd in model.SUPPLIES])
    table = read_table(folder / "model_ac.txt", ["frequency", "response"])
    return printed, corner_frequency(table["frequency"].real, table["response"]), abs(table["response"][0])


def test_model_resistance_is_the_law(compiled, tmp_path):
    printed, _, _ = model_run(compiled, tmp_path, code=7)
    parameters = card_parameters()
    for point in model.COMPARED + model.RECORDED:
        assert printed[f"model_{point.name}"] == pytest.approx(
            model.law(parameters, point.code_at(7), point.temp)["rslave"], rel=2e-5)
    assert printed["model_corner"] == pytest.approx(known_law(27.0, 7)[2], rel=2e-5)


def test_model_meets_butterworth_corner_without_gate_coupling(compiled, tmp_path):
    _, corner, passband = model_run(compiled, tmp_path)
    resistance = known_law(27.0, 7)[2]
    assert corner == pytest.approx(1 / (2 * math.pi * resistance * math.sqrt(2 * 16.9e-12 * 7.5e-12)), rel=5e-3)
    assert passband == pytest.approx(1.0, rel=1e-2)


def test_model_corner_follows_the_code(compiled, tmp_path):
    _, low, _ = model_run(compiled, tmp_path, code=0)
    _, high, _ = model_run(compiled, tmp_path, code=15)
    assert high / low == pytest.approx(known_law(27.0, 0)[2] / known_law(27.0, 15)[2], rel=5e-3)


def test_gate_coupling_lowers_the_corner(compiled, tmp_path):
    _, bare, _ = model_run(compiled, tmp_path)
    _, coupled, _ = model_run(compiled, tmp_path, cga=1.04e-12, cgb=1.04e-12)
    assert 0.93 < coupled / bare < 0.98


def test_model_refuses_a_code_off_the_trim(compiled, tmp_path):
    with pytest.raises(TrimError):
        model_run(compiled, tmp_path, code=16)
