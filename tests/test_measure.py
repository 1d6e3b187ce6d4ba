# ----------------------------------------------------------------------------
# test_measure.py
# Known-answer tests of the bench measurements
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gibres import post
from gibres.measure import (MeasureError, check_live, phase_margin, read_table,
                            harmonic_db, settle_time, thd_db, tian_loop_gain)

CASES = Path(__file__).parent / "cases"


# ---- helpers ---------------------------------------------------------------

def two_pole(freq, dc_gain, first_pole, second_pole):
    s = 1j * np.asarray(freq)
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def exact_margin(dc_gain, first_pole, second_pole):
    """Phase margin of a two-pole loop by bisection on |T| = 1."""
    low, high = 1e-3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, dc_gain, first_pole, second_pole)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / first_pole) + math.atan(low / second_pole))


def probe_readings(gain, out_impedance, in_impedance):
    """Probe runs for a driver of open-loop gain -gain, output Zo, into a load Zi."""
    def solve(vac, iac):
        # unknowns vx, i with vy = vx + vac and e = -gain vy
        a = np.array([[-(1 + gain) / out_impedance, -1],
                      [1 / in_impedance, -1]], dtype=complex)
        b = np.array([gain * vac / out_impedance - iac, -vac / in_impedance], dtype=complex)
        vx, current = np.linalg.solve(a, b)
        return vx, current
    return solve(1, 0) + solve(0, 1)


def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path


# ---- double-injection probe ------------------------------------------------

def test_tian_recovers_return_ratio():
    for gain, zo, zi in [(100, 1e3, 1e4), (3.5 - 2j, 5e4, 2e3 + 1e3j), (0.2, 10.0, 1e6)]:
        v1, i1, v2, i2 = probe_readings(gain, zo, zi)
        expected = gain * zi / (zi + zo)
        assert abs(tian_loop_gain(v1, i1, v2, i2) - expected) < 1e-9 * abs(expected)


def test_tian_swapped_current_sign_is_wrong():
    v1, i1, v2, i2 = probe_readings(100, 1e3, 1e4)
    expected = 100 * 1e4 / (1e4 + 1e3)
    assert abs(tian_loop_gain(v1, -i1, v2, -i2) - expected) > 0.1 * expected


PROBE_DECK = """probe known answer
* transconductor and pole, inverting buffer with output resistance, RC load
g1   0   n1  y  0  {gm}
r1   n1  0   {r1}
c1   n1  0   {c1}
e2   n2  0   n1 0  -1
ro   n2  x   {ro}
vprobe y x  dc 0 ac 1
iprobe 0 x  dc 0 ac 0
ri   y   0   {ri}
ci   y   0   {ci}
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1 1e7
let v1 = v(x)
let i1 = -i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1e7
let v2 = v(x)
let i2 = -i(vprobe)
let v1 = ac1.v1
let i1 = ac1.i1
wrdata probe.txt v1 i1 v2 i2
.endc
.end
"""


def run_probe_deck(folder, **values):
    deck = folder / "probe.sp"
    deck.write_text(PROBE_DECK.format(**values))
    subprocess.run([ngspice(), "-b", deck.name], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    return read_table(folder / "probe.txt", ["frequency", "v1", "i1", "v2", "i2"])


def test_probe_deck_against_analytic_loop(tmp_path):
    values = dict(gm=1e-4, r1=1e6, c1=1.59155e-8, ro=1e4, ri=1e6, ci=1.0e-10)
    table = run_probe_deck(tmp_path, **values)
    freq = table["frequency"].real
    gain = tian_loop_gain(table["v1"], table["i1"], table["v2"], table["i2"])

    s = 2j * np.pi * freq
    zi = values["ri"] / (1 + s * values["ri"] * values["ci"])
    first = values["gm"] * values["r1"] / (1 + s * values["r1"] * values["c1"])
    expected = first * zi / (zi + values["ro"])
    assert np.max(np.abs(gain - expected) / np.abs(expected)) < 1e-3

    unity, margin = phase_margin(freq, gain)
    dense = np.logspace(0, 7, 200001)
    s = 2j * np.pi * dense
    zi = values["ri"] / (1 + s * values["ri"] * values["ci"])
    exact = values["gm"] * values["r1"] / (1 + s * values["r1"] * values["c1"]) * zi / (zi + values["ro"])
    k = np.nonzero(np.abs(exact) < 1)[0][0]
    assert unity == pytest.approx(dense[k], rel=0.01)
    assert margin == pytest.approx(180 + math.degrees(np.angle(exact[k])), abs=0.5)


# ---- phase margin ----------------------------------------------------------

@pytest.mark.parametrize("second_pole", [2e3, 1e4, 1e5])
def test_phase_margin_two_pole(second_pole):
    freq = np.logspace(-1, 8, 901)
    unity, margin = phase_margin(freq, two_pole(freq, 1e3, 10.0, second_pole))
    exact_unity, exact = exact_margin(1e3, 10.0, second_pole)
    assert unity == pytest.approx(exact_unity, rel=0.01)
    assert margin == pytest.approx(exact, abs=0.3)


def test_phase_margin_rejects_positive_feedback():
    freq = np.logspace(-1, 8, 901)
    with pytest.raises(MeasureError, match="not positive"):
        phase_margin(freq, -two_pole(freq, 1e3, 10.0, 1e4))


def test_phase_margin_rejects_undecided_loops():
    freq = np.logspace(-1, 3, 101)
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin(freq, two_pole(freq, 0.5, 10.0, 1e4))
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(freq, two_pole(freq, 1e6, 1e4, 1e5))
    with pytest.raises(MeasureError):
        phase_margin(freq[:-1], two_pole(freq, 1e3, 10.0, 1e4))
    with pytest.raises(MeasureError, match="increasing"):
        phase_margin(freq[::-1], two_pole(freq, 1e3, 10.0, 1e4))


# ---- distortion ------------------------------------------------------------

def line_spectrum(amplitudes, step=50.0, top=2000.0):
    freq = np.arange(step, top + step / 2, step)
    magnitude = np.full(freq.size, 1e-12)
    for harmonic_freq, amplitude in amplitudes.items():
        magnitude[int(round(harmonic_freq / step)) - 1] = amplitude
    return freq, magnitude


def test_thd_known_lines():
    freq, magnitude = line_spectrum({200: 0.02, 600: 0.0002})
    assert thd_db(freq, magnitude, 200) == pytest.approx(-40.0, abs=0.01)
    freq, magnitude = line_spectrum({200: 0.02, 400: 0.0002, 600: 0.0002})
    assert thd_db(freq, magnitude, 200) == pytest.approx(-36.99, abs=0.01)
    freq, magnitude = line_spectrum({200: 0.02, 600: 0.0004})
    assert thd_db(freq, magnitude, 200) == pytest.approx(-33.98, abs=0.01)


def test_harmonics_apart_in_both_orders():
    freq, magnitude = line_spectrum({200: 0.02, 400: 0.0002, 600: 0.002})
    assert harmonic_db(freq, magnitude, 200, 2) == pytest.approx(-40.0, abs=0.01)
    assert harmonic_db(freq, magnitude, 200, 3) == pytest.approx(-20.0, abs=0.01)
    freq, magnitude = line_spectrum({200: 0.02, 400: 0.002, 600: 0.0002})
    assert harmonic_db(freq, magnitude, 200, 2) == pytest.approx(-20.0, abs=0.01)
    assert harmonic_db(freq, magnitude, 200, 3) == pytest.approx(-40.0, abs=0.01)


def test_harmonics_reject_bad_input():
    freq, magnitude = line_spectrum({200: 0.02, 600: 0.0002})
    with pytest.raises(MeasureError, match="below 2"):
        harmonic_db(freq, magnitude, 200, 1)
    with pytest.raises(MeasureError, match="no spectrum bin"):
        harmonic_db(freq, magnitude, 200, 11)
    freq, magnitude = line_spectrum({200: 0.0002, 600: 0.02})
    with pytest.raises(MeasureError, match="largest"):
        harmonic_db(freq, magnitude, 200, 3)


def test_thd_rejects_bad_spectra():
    freq, magnitude = line_spectrum({200: 0.0002, 600: 0.02})
    with pytest.raises(MeasureError, match="largest"):
        thd_db(freq, magnitude, 200)
    freq, magnitude = line_spectrum({200: 0.02, 600: 0.0002}, step=30.0)
    with pytest.raises(MeasureError, match="no spectrum bin"):
        thd_db(freq, magnitude, 200)
    with pytest.raises(MeasureError):
        thd_db(freq[:2], magnitude[:2], 200)


SPEC_DECK = """spectrum known answer
b1 a 0 v = 0.02*sin(2*pi*200*time) + {second}*sin(2*pi*400*time) + {third}*sin(2*pi*600*time)
r1 a 0 1k
.control
set wr_singlescale
set wr_vecnames
set specwindow=none
tran 5u 30m 10m 5u
linearize v(a)
spec 50 2000 50 v(a)
let magnitude = mag(v(a))
wrdata spectrum.txt magnitude
.endc
.end
"""


@pytest.mark.parametrize("second, third, expected", [(0.0, 2e-4, -40.0), (2e-4, 2e-4, -36.99)])
def test_thd_from_ngspice_spectrum(tmp_path, second, third, expected):
    (tmp_path / "spec.sp").write_text(SPEC_DECK.format(second=second, third=third))
    subprocess.run([ngspice(), "-b", "spec.sp"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    table = read_table(tmp_path / "spectrum.txt", ["frequency", "magnitude"])
    assert thd_db(table["frequency"].real, table["magnitude"], 200) == pytest.approx(expected, abs=0.05)


# ---- settling --------------------------------------------------------------

def test_settle_exponential():
    time = np.linspace(0, 10e-3, 20001)
    tau = 1e-3
    value = 1 - np.exp(-np.maximum(time - 1e-3, 0) / tau)
    value[time < 1e-3] = 0
    value = value + 1e-9
    assert settle_time(time, value, 1e-3) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_takes_last_excursion_in_either_order():
    time = np.linspace(0, 10e-3, 10001)
    value = np.ones_like(time)
    value[(time > 2e-3) & (time < 2.5e-3)] = 1.5
    value[(time > 6e-3) & (time < 6.2e-3)] = 1.02
    assert settle_time(time, value, 1e-3) == pytest.approx(5.2e-3, abs=2e-6)
    value = np.ones_like(time)
    value[(time > 2e-3) & (time < 2.5e-3)] = 1.02
    value[(time > 6e-3) & (time < 6.2e-3)] = 1.5
    assert settle_time(time, value, 1e-3) == pytest.approx(5.2e-3, abs=2e-6)
    value = np.ones_like(time)
    value[(time > 6e-3) & (time < 6.2e-3)] = 1.005
    assert settle_time(time, value, 1e-3) == 0.0


def test_settle_against_a_given_final_value():
    # 10 (1 + 0.05 exp(-t/tau)) enters 1 % of 10.04 at tau ln(0.05/0.01404),
    # of 9.96 at tau ln(0.05/0.00596), and of its own end at tau ln 5
    time = np.linspace(0, 20e-3, 20001)
    tau = 1e-3
    value = 10 * (1 + 0.05 * np.exp(-time / tau))
    assert settle_time(time, value, 0.0) == pytest.approx(tau * math.log(5), rel=0.01)
    assert settle_time(time, value, 0.0, final=10.04) == pytest.approx(tau * math.log(0.05 / 0.01404), rel=0.01)
    assert settle_time(time, value, 0.0, final=9.96) == pytest.approx(tau * math.log(0.05 / 0.00596), rel=0.01)
    with pytest.raises(MeasureError, match="end of the record"):
        settle_time(time, value, 0.0, final=10.2)
    with pytest.raises(MeasureError, match="zero"):
        settle_time(time, value, 0.0, final=float("nan"))


def test_settle_rejects_undecided_records():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="zero"):
        settle_time(time, np.zeros(11), 0.1)
    with pytest.raises(MeasureError, match="end of the record"):
        settle_time(time, np.r_[np.ones(10), 2.0], 0.1)
    with pytest.raises(MeasureError, match="outside the record"):
        settle_time(time, np.ones(11), 2.0)


def test_check_live():
    check_live(10.2, 10.0)
    check_live(9.6, 10.0)
    with pytest.raises(MeasureError):
        check_live(10.6, 10.0)
    with pytest.raises(MeasureError):
        check_live(9.4, 10.0)
    with pytest.raises(MeasureError):
        check_live(1e-12, 0.0)


# ---- tables and the command line ------------------------------------------

def test_read_table_rejects_bad_files(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "missing.txt", ["frequency"])
    with pytest.raises(MeasureError, match="unparsed"):
        read_table(CASES / "probe_garbled.txt", ["frequency", "probe_v"])
    with pytest.raises(MeasureError, match="do not match"):
        read_table(CASES / "probe_short_row.txt", ["frequency", "probe_v"])
    table_file = tmp_path / "table.txt"
    table_file.write_text(" time value\n 0 1\n 1 1\n")
    with pytest.raises(MeasureError, match="no column"):
        read_table(table_file, ["time", "current"])


def test_post_loop_prints_margin(tmp_path, monkeypatch, capsys):
    freq = np.logspace(-1, 8, 361)
    gain = two_pole(freq, 1e3, 10.0, 1e4)
    # readings of a unilateral driver whose return ratio is gain
    zo, zi = 1.0, 1e9
    rows = []
    for f, g in zip(freq, gain):
        v1, i1, v2, i2 = probe_readings(g * (zi + zo) / zi, zo, zi)
        rows.append([f, v1.real, v1.imag, i1.real, i1.imag, v2.real, v2.imag, i2.real, i2.imag])
    for run, columns in (("voltage", slice(1, 5)), ("current", slice(5, 9))):
        lines = [" frequency probe_v probe_v probe_i probe_i"]
        lines += [" ".join(f"{x:.12e}" for x in [row[0]] + row[columns]) for row in rows]
        (tmp_path / f"well_{run}.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop", "pm_deg=well"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["pm_deg"]) == pytest.approx(exact_margin(1e3, 10.0, 1e4)[1], abs=0.5)


def test_post_fails_on_garbled_input(tmp_path, monkeypatch):
    shutil.copy(CASES / "probe_garbled.txt", tmp_path / "well_voltage.txt")
    shutil.copy(CASES / "probe_garbled.txt", tmp_path / "well_current.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop", "pm_deg=well"]) == 1
    assert post.main(["loop", "pm_deg=absent"]) == 1
    assert post.main(["thd", "absent.txt", "200"]) == 1


def settle_record(path, tau, final):
    time = np.linspace(0.0, 8e-3, 801)
    value = final * (1 + np.exp(-time / tau))
    path.write_text(" time value\n" + "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, value)) + "\n")
    (path.parent / f"{path.stem}_live.txt").write_text(f" live\n {final:.9e}\n")


def test_post_settle_prints_one_time_a_record(tmp_path, monkeypatch, capsys):
    # exp(-t/tau) falls to 1 % at tau ln(100): 0.92 ms and 1.38 ms after t = 0
    settle_record(tmp_path / "slow.txt", 0.3e-3, 10e6)
    settle_record(tmp_path / "fast.txt", 0.2e-3, 20e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["settle", "slow_ms", "slow.txt", "0", "slow_live.txt", "2e6", "50e6",
                      "fast_ms", "fast.txt", "0", "fast_live.txt", "2e6", "50e6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["slow_ms"]) == pytest.approx(0.3 * math.log(100), abs=0.02)
    assert float(printed["fast_ms"]) == pytest.approx(0.2 * math.log(100), abs=0.02)


def startup_records(path, slow_slave, tau_ms):
    # every slave settles in tau, slow_slave in 2 tau, the monitor in 3 tau
    for record in ("r1", "s1p", "s2p", "s3p", "s1n", "s2n", "s3n"):
        factor = 2 if record == slow_slave else 1
        settle_record(path / f"startup_{record}.txt", factor * tau_ms * 1e-3, 10e6)
    settle_record(path / "startup_monitor.txt", 3 * tau_ms * 1e-3, 10e6)


@pytest.mark.parametrize("slow_slave, name", [("r1", "settle_r1_ms"), ("s3n", "settle_r3n_ms")])
def test_post_startup_takes_the_slowest_slave(tmp_path, monkeypatch, capsys, slow_slave, name):
    startup_records(tmp_path, slow_slave, 0.2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed[name]) == pytest.approx(0.4 * math.log(100), abs=0.02)
    assert float(printed["settle_r2p_ms"]) == pytest.approx(0.2 * math.log(100), abs=0.02)
    assert float(printed["settle_ms"]) == pytest.approx(0.4 * math.log(100), abs=0.02)
    assert float(printed["monitor_settle_ms"]) == pytest.approx(0.6 * math.log(100), abs=0.02)


def test_post_startup_fails_on_a_missing_slave(tmp_path, monkeypatch):
    startup_records(tmp_path, "r1", 0.2)
    (tmp_path / "startup_s2n.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup", "0"]) == 1
    startup_records(tmp_path, "r1", 0.2)
    (tmp_path / "startup_monitor_live.txt").write_text(" live\n garbled\n")
    assert post.main(["startup", "0"]) == 1


def test_post_settle_rejects_broken_groups(tmp_path, monkeypatch):
    settle_record(tmp_path / "slow.txt", 0.3e-3, 10e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["settle", "slow_ms", "slow.txt", "0", "slow_live.txt", "2e6"]) == 1
    assert post.main(["settle", "slow_ms", "slow.txt", "zero", "slow_live.txt", "2e6", "50e6"]) == 1
    assert post.main(["settle", "slow_ms", "slow.txt", "0", "slow_live.txt", "20e6", "50e6"]) == 1
    assert post.main(["settle", "slow_ms", "absent.txt", "0", "slow_live.txt", "2e6", "50e6"]) == 1
    assert post.main(["settle", "slow_ms", "slow.txt", "0", "slow_live.txt", "2e6", "50e6",
                      "slow_ms", "slow.txt", "0", "slow_live.txt", "2e6", "50e6"]) == 1
