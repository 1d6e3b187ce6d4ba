# ----------------------------------------------------------------------------
# test_records.py
# Model records: cards, distortion, spectra and trim law
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from gibres import model, records
from gibres.records import Failure, RecordsError

PARAMETERS = {"tref": 27.0, "imaster": 17.5e-9, "imaster_tc1": 2.5e-3, "imaster_tc2": 0.0, "rho": 1.02,
              "rho_tc1": -1e-3, "rho_tc2": 0.0, "vab": 31.6e-3, "vab_tc1": 1e-3, "vab_tc2": 0.0,
              "vab_bias": -0.08, "vab_bias_tc1": 0.0, "vab_bias_tc2": 0.0, "ssf": 1.065, "ssf_tc1": 0.0,
              "ssf_tc2": 0.0, "tmeas": 27.0, "kcm": 30.0, "kg": 25.0, "vsig": 0.03, "cga": 1.04e-12,
              "cgb": 1.04e-12, "cgg": 0.19e-12, "rgate": 1e9, "cfp": 7.5e-12, "cfn": 7.5e-12, "cx": 16.9e-12,
              "cpx": 0.0, "cpv": 0.0, "a0": 2e3, "fu": 1e5}


def card_text(name="gibres_tuned", **values):
    return model.model_card(name, {**PARAMETERS, **values})


# ---- model card ------------------------------------------------------------

def test_card_reads_every_parameter(tmp_path):
    path = tmp_path / "model_card.spice"
    path.write_text(card_text() + "\n")
    line, parameters = records.read_card(path)
    assert line.startswith(".model gibres_tuned gibres_filter")
    assert parameters == pytest.approx(PARAMETERS)


def test_card_of_a_supply(tmp_path):
    path = tmp_path / "model_card_gibres_11v.spice"
    path.write_text(card_text("gibres_11v") + "\n")
    assert records.read_card(path, "gibres_11v")[1] == pytest.approx(PARAMETERS)
    with pytest.raises(RecordsError):
        records.read_card(path)


def test_card_missing_fails(tmp_path):
    with pytest.raises(RecordsError):
        records.read_card(tmp_path / "model_card.spice")


@pytest.mark.parametrize("text", [
    "",
    ".model gibres_tuned gibres_filter r1=1e7\n",
    card_text().replace("vsig=0.03", "vsig=fast") + "\n",
    card_text().replace("vsig=0.03", "vsig=nan") + "\n",
    card_text() + " r1=1e7\n",
    card_text() + " cf=7.5e-12\n",
    card_text().replace(" kg=25", "") + "\n",
    card_text().replace("gibres_filter", "resistor") + "\n",
    card_text() + "\n" + card_text() + "\n",
])
def test_card_garbled_fails(tmp_path, text):
    path = tmp_path / "model_card.spice"
    path.write_text(text)
    with pytest.raises(RecordsError):
        records.read_card(path)


def test_printed_figure(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("trim_code = 7\nmodel_fc_hz = 974.989\n")
    assert records.printed_figure(path, "trim_code") == 7
    with pytest.raises(RecordsError):
        records.printed_figure(path, "r1_mohm")


def test_fallback_is_a_failure(tmp_path):
    (tmp_path / "run.log").write_text("Warning: singular matrix\nTransient op started\n")
    with pytest.raises(RecordsError):
        records.check_fallback(tmp_path)


def test_missing_bench_records_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "RUNS", tmp_path)
    assert isinstance(records.attempt(records.corner_card, "tt"), Failure)
    (tmp_path / "thd/tt").mkdir(parents=True)
    assert isinstance(records.attempt(records.transistor_thd, {("thd", "tt"): "-49.5"}, "tt"), Failure)
    (tmp_path / "thd/tt/thd_spectrum.txt").write_text("frequency magnitude\n")
    assert isinstance(records.attempt(records.transistor_thd, {}, "tt"), Failure)
    assert records.transistor_thd({("thd", "tt"): "-49.5"}, "tt") == -49.5


# ---- spectra -----------------------------------------------------------------

def test_long_spectrum_levels_and_floor():
    time = np.linspace(0, 1.0, 20001)
    omega = 2 * math.pi * records.FUNDAMENTAL
    value = 0.02 * np.sin(omega * time) + 2e-5 * np.sin(3 * omega * time) + 2e-7 * np.cos(5 * omega * time)
    freq, magnitude = records.spectrum(time, value)
    levels = records.harmonic_levels(freq, magnitude, range(2, 6))
    assert levels[3] == pytest.approx(-60.0, abs=1e-6)
    assert levels[5] == pytest.approx(-100.0, abs=1e-4)
    assert levels[2] < -200
    assert records.floor_level(freq, magnitude, 9e3) < -200


def test_levels_on_a_bench_spectrum():
    freq = np.arange(50.0, 4001.0, 50.0)
    magnitude = np.full(freq.size, 1e-10)
    magnitude[freq == 200] = 0.02
    magnitude[freq == 600] = 2e-4
    assert records.harmonic_levels(freq, magnitude, [3])[3] == pytest.approx(-40.0)


def test_spectrum_rejects_uneven_record():
    time = np.concatenate([np.linspace(0, 0.5, 100), np.linspace(0.51, 1.0, 100)])
    with pytest.raises(RecordsError):
        records.spectrum(time, np.sin(time))


# ---- trim law --------------------------------------------------------------

def test_trim_monitor_needs_every_code(tmp_path):
    path = tmp_path / "trim_monitor.txt"
    path.write_text("v-sweep monitor\n" + "".join(f"{code} {1e6 * (17 + code)}\n" for code in range(16)))
    assert records.trim_monitor(path)[8] == pytest.approx(25e6)
    path.write_text("v-sweep monitor\n" + "".join(f"{code} {1e6 * (17 + code)}\n" for code in range(12)))
    with pytest.raises(Exception):
        records.trim_monitor(path)


def model_r_text(skip=None):
    lines = ["point temp vdd code judged model_ohm insitu_ohm error_pct"]
    for point in model.COMPARED + model.RECORDED:
        if point.name != skip:
            judged = int(point in model.COMPARED)
            lines.append(f"{point.name} {point.temp:g} {point.vdd:g} {point.code_at(7)} {judged} 10.1e6 10e6 1.0")
    return "\n".join(lines) + "\n"


def test_compared_points_read_every_row(tmp_path):
    path = tmp_path / "model_r.txt"
    path.write_text(model_r_text())
    points = records.compared_points(path)
    assert points["code15"] == {"temp": 27.0, "vdd": 1.2, "code": 15, "judged": True,
                                "model": 10.1e6, "insitu": 10e6}
    assert not points["27c_1v1"]["judged"]


@pytest.mark.parametrize("text", [model_r_text(skip="70c_1v3"), model_r_text().replace("10.1e6", "fast", 1),
                                  model_r_text().replace("10.1e6 10e6", "10.1e6 -10e6", 1),
                                  model_r_text() + "code0 27 1.2 0 1 10.1e6 10e6 1.0\n"])
def test_compared_points_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "model_r.txt"
    path.write_text(text)
    with pytest.raises(RecordsError):
        records.compared_points(path)


# ---- document --------------------------------------------------------------

def test_document_writes_failures_plainly():
    reason = Failure("model_card.spice: no such file")
    cards = {corner: reason for corner in records.CORNERS}
    thd = {corner: {amplitude: reason for amplitude in records.AMPLITUDES_MV} for corner in records.CORNERS}
    run = {"status": 1, "notes": [], "commit": "abc1234"}
    text = records.document(run, cards, dict.fromkeys(records.CORNERS, Failure("no thd_db")), thd, reason,
                            Failure("no thd_spectrum.txt"), cards, "No plot was made.")
    assert text.startswith("GIBRES records")
    assert "make records" in text.splitlines()[3]
    assert "failed: model_card.spice: no such file" in text
    assert "failed: no thd_db" in text
    assert "abc1234" in text


# ---- model decks -------------------------------------------------------------

@pytest.fixture(scope="module")
def header(compiled_model):
    return records.model_header(compiled_model)


def test_thd_of_linear_and_nonlinear_cards(header, tmp_path):
    linear = records.model_thd(header, card_text(kcm=0.0, kg=0.0, vsig=10.0), 7, 20e-3, tmp_path, "linear")
    bent = records.model_thd(header, card_text(vsig=0.005), 7, 20e-3, tmp_path, "bent")
    assert linear < -80
    assert bent > linear + 30


def test_model_ignoring_a_parameter_fails(header, tmp_path):
    with pytest.raises(RecordsError):
        records.model_thd(header, card_text() + " cf=7.5e-12", 7, 20e-3, tmp_path, "unknown")


def test_trim_law_and_drift_are_the_model(header, tmp_path):
    supplies = {vdd: card_text(model.supply_card(vdd), imaster=17.5e-9 * vdd / 1.2)
                for vdd in (records.TRIM_SUPPLY, *records.DRIFT_SUPPLIES)}
    law = records.model_law(header, {"supplies": supplies, "code": 6}, tmp_path)
    for code in (0, 15):
        assert law["codes"][code] == pytest.approx(model.law(PARAMETERS, code, 27.0)["rslave"], rel=2e-5)
    assert law["codes"][15] > 1.7 * law["codes"][0]
    assert all(law["codes"][code + 1] > law["codes"][code] for code in range(15))
    for temp in (0, 70):
        expected = model.law({**PARAMETERS, "imaster": 17.5e-9 * 1.1 / 1.2}, 6, temp)["rslave"]
        assert law["drift"][(1.1, temp)] == pytest.approx(expected, rel=2e-5)
    assert law["drift"][(1.3, 27)] < law["drift"][(1.1, 27)]
