# ----------------------------------------------------------------------------
# test_model.py
# Model parameter fits and the model bench's inputs
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from gibres import model
from gibres.measure import (MeasureError, amplifier_fit, common_mode_coefficient,
                            corner_frequency, read_table, signal_scale)
from gibres.trim import simulate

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


# ---- bench -----------------------------------------------------------------

def test_capacitances_from_driven_currents(tmp_path):
    omega = 2 * math.pi * 1e3
    couplings = {("vip", "outn"): 7.5e-12, ("vin", "outp"): 6.0e-12,
                 ("xp", "xn"): 16.9e-12, ("xn", "xp"): 16.9e-12}
    names, values = ["frequency", "frequency"], [1e3, 0.0]
    for driven in ("xp", "xn", "vip", "vin"):
        for port in model.BIQUAD_PORTS:
            if port == driven:
                current = sum(c for (d, _), c in couplings.items() if d == driven) + 0.1e-12
            else:
                current = couplings.get((driven, port), 0.0)
            names += [f"i(v_{driven}_{port})"] * 2
            values += [0.0, omega * current]
    (tmp_path / "biquad_ac.txt").write_text(" ".join(names) + "\n" + " ".join(f"{v:.9e}" for v in values) + "\n")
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
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]:
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 2


# ---- Verilog-A model -------------------------------------------------------

@pytest.fixture(scope="module")
def compiled(compiled_model):
    return compiled_model


def model_corner(compiled, folder, **values):
    parameters = {"r1": 10e6, "r2": 10e6, "r3": 10e6, "kcm": 30.0, "vsig": 0.03, "cfp": 7.5e-12,
                  "cfn": 7.5e-12, "cx": 16.9e-12, "cpx": 0.0, "cpv": 0.0, "a0": 1e6, "fu": 1e9}
    parameters.update(values)
    deck = model.model_deck(f".control\npre_osdi {compiled}\n.endc\n", model.model_card("gibres_tuned", parameters))
    simulate(deck, "model", folder)
    table = read_table(folder / "model_ac.txt", ["frequency", "response"])
    return corner_frequency(table["frequency"].real, table["response"]), abs(table["response"][0])


def test_model_meets_butterworth_corner(compiled, tmp_path):
    corner, passband = model_corner(compiled, tmp_path)
    assert corner == pytest.approx(1 / (2 * math.pi * 10e6 * math.sqrt(2 * 16.9e-12 * 7.5e-12)), rel=5e-3)
    assert passband == pytest.approx(1.0, rel=1e-2)


def test_model_follows_resistance_and_gain_ratio(compiled, tmp_path):
    corner, passband = model_corner(compiled, tmp_path, r1=5e6, r2=10e6)
    assert passband == pytest.approx(2.0, rel=1e-2)
    slower, _ = model_corner(compiled, tmp_path, r1=20e6, r2=20e6, r3=20e6)
    assert slower == pytest.approx(500.0, rel=1e-2)
