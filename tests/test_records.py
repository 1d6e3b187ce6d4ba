# ----------------------------------------------------------------------------
# test_records.py
# Model records: cards, distortion, spectra and trim law
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from gibres import model, records
from gibres.records import Failure, RecordsError

PARAMETERS = {"r1": 10e6, "r2": 10e6, "r3": 10e6, "kcm": 30.0, "vsig": 0.03, "cfp": 7.5e-12,
              "cfn": 7.5e-12, "cx": 16.9e-12, "cpx": 0.0, "cpv": 0.0, "a0": 2e3, "fu": 1e5}


def card_text(**values):
    return model.model_card("gibres_tuned", {**PARAMETERS, **values})


# ---- model card ------------------------------------------------------------

def test_card_reads_every_parameter(tmp_path):
    path = tmp_path / "model_card.spice"
    path.write_text(card_text() + "\n")
    line, parameters = records.read_card(path)
    assert line.startswith(".model gibres_tuned gibres_filter")
    assert parameters == pytest.approx(PARAMETERS)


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

@pytest.mark.parametrize("code, units", [(0, 22), (7, 29), (8, 30), (15, 29 * 30 / 22)])
def test_trim_law_anchor_and_ends(code, units):
    assert records.trim_law(code, code, 10e6) == pytest.approx(10e6)
    assert records.trim_law(0, code, 10e6) == pytest.approx(10e6 * 22 / units)
    assert records.trim_law(15, code, 10e6) == pytest.approx(10e6 * 29 * 30 / 22 / units)


def test_trim_law_step_is_at_most_one_in_22():
    steps = [records.trim_units(code + 1) / records.trim_units(code) - 1 for code in range(15)]
    assert min(steps) > 0
    assert max(steps) == pytest.approx(1 / 22)


def test_trim_monitor_needs_every_code(tmp_path):
    path = tmp_path / "trim_monitor.txt"
    path.write_text("v-sweep monitor\n" + "".join(f"{code} {1e6 * (17 + code)}\n" for code in range(16)))
    assert records.trim_monitor(path)[8] == pytest.approx(25e6)
    path.write_text("v-sweep monitor\n" + "".join(f"{code} {1e6 * (17 + code)}\n" for code in range(12)))
    with pytest.raises(Exception):
        records.trim_monitor(path)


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
    linear = records.model_thd(header, card_text(kcm=0.0, vsig=10.0), 20e-3, tmp_path, "linear")
    bent = records.model_thd(header, card_text(vsig=0.005), 20e-3, tmp_path, "bent")
    assert linear < -80
    assert bent > linear + 30


def test_model_ignoring_a_parameter_fails(header, tmp_path):
    with pytest.raises(RecordsError):
        records.model_thd(header, card_text() + " cf=7.5e-12", 20e-3, tmp_path, "unknown")
