# ----------------------------------------------------------------------------
# test_trim.py
# Trim bench simulation and failure handling
# ----------------------------------------------------------------------------
import pytest

from gibres import trim
from gibres.trim import TrimError, pick, simulate


def test_pick_requires_every_code():
    assert pick({"monitor_0": 1.0, "monitor_1": 2.0}, "monitor", [0, 1]) == {0: 1.0, 1: 2.0}
    with pytest.raises(TrimError):
        pick({"monitor_0": 1.0}, "monitor", [0, 1])


def test_simulate_fails_on_ngspice_error(tmp_path):
    deck = "broken\nr1 a 0 1k\nv1 a 0 dc 1\nxmissing a 0 nosuchcell\n.control\nop\necho \"monitor_0 = 1\"\n.endc\n.end\n"
    with pytest.raises(TrimError):
        simulate(deck, "broken", tmp_path)


def test_simulate_reads_figures(tmp_path):
    deck = "good\nr1 a 0 2k\nv1 a 0 dc 1\n.control\nop\nlet r = v(a)/abs(i(v1))\necho \"monitor_0 = $&r\"\n.endc\n.end\n"
    assert simulate(deck, "good", tmp_path)["monitor_0"] == pytest.approx(2000.0)


def test_main_needs_signoff_environment(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    assert trim.main() == 2


UNKNOWN_PARAMETER = ("unknown\nr1 a 0 rmodel 2k\n.model rmodel r nosuchparameter=1\nv1 a 0 dc 1\n"
                     ".control\nop\necho \"monitor_0 = 1\"\n.endc\n.end\n")


def test_simulate_fails_on_unknown_parameter_of_own_model(tmp_path):
    with pytest.raises(TrimError):
        simulate(UNKNOWN_PARAMETER, "unknown", tmp_path, own_models=["rmodel"])


def test_simulate_leaves_other_models_alone(tmp_path):
    assert simulate(UNKNOWN_PARAMETER, "unknown", tmp_path, own_models=["gibres_tuned"])["monitor_0"] == 1.0


def test_mismatch_sample_read_from_header():
    assert trim.mismatch_sample("* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not trim.mismatch_sample("* run at tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n")
    assert not trim.mismatch_sample("* run at tt\n.param mc_pr_switch=1\n")
    assert not trim.mismatch_sample(".param MC_MM_SWITCH=10\n")
