# ----------------------------------------------------------------------------
# test_trim.py
# Trim search selection and failure handling
# ----------------------------------------------------------------------------
import pytest

from gibres import trim
from gibres.trim import TrimError, best_code, pick, simulate, with_conditions

HEADER = """* ss_cold temp=0.0 vdd=1.1
.option seed=1
.temp 0.0
.param vdd=1.1
"""


def test_best_code_is_nearest_in_either_order():
    values = {3: 10.6e6, 4: 9.7e6, 5: 8.9e6}
    assert best_code(values) == 4
    assert best_code(dict(reversed(list(values.items())))) == 4
    assert best_code({0: 9.6e6, 1: 10.3e6}) == 1
    assert best_code({1: 10.3e6, 0: 9.6e6}) == 1


def test_best_code_rejects_dead_monitor():
    with pytest.raises(TrimError):
        best_code({0: 10e6, 1: -5e6})
    with pytest.raises(TrimError):
        best_code({0: 10e6, 1: float("inf")})


def test_with_conditions_moves_header():
    moved = with_conditions(HEADER, 27.0, 1.2)
    assert ".temp 27.0" in moved and ".param vdd=1.2" in moved
    assert ".temp 0.0" not in moved and ".param vdd=1.1" not in moved
    with pytest.raises(TrimError):
        with_conditions(".option seed=1\n", 27.0, 1.2)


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
