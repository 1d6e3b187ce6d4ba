# ----------------------------------------------------------------------------
# test_trim_search.py
# Known-answer tests of the bench trim search
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# A stand-in monitor whose resistance is a straight line in the code, and a
# supply source named as the search expects.
DECK = """trim search known answer
.param vdd=1.1 code=8
.temp 0
.include {root}/bench/lib/fixture.spice
.include {root}/bench/lib/trim_search.spice
vsup    vdd  0  dc {{vdd}}
vdrp    dp   0  dc {drive}
vdrn    dn   0  dc 0.8
xio     vdd inp inn outp outn vcm t3 t2 t1 t0 dp dn mon_p mon_n gibres_fixture
bmon    mon_p mon_n  i = (v(mon_p) - v(mon_n))/(({start} + {step}*v(xio.code))*1e6)
rin     inp  inn  1meg
rout    outp outn 1meg
rt3     t3   0    1meg
rt2     t2   0    1meg
rt1     t1   0    1meg
rt0     t0   0    1meg
btemp   tnow 0    v = temper
.control
op
let now_temp = v(tnow)
let now_vdd = v(vdd)
let bits = 8*v(t3)/v(vdd) + 4*v(t2)/v(vdd) + 2*v(t1)/v(vdd) + v(t0)/v(vdd)
echo "held_code = $&bits"
echo "held_temp = $&now_temp"
echo "held_vdd = $&now_vdd"
echo "held_monitor = $trim_monitor"
.endc
.end
"""


def run_deck(folder, start, step, drive):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (folder / "search.sp").write_text(DECK.format(root=ROOT, start=start, step=step, drive=drive))
    return subprocess.run([ngspice, "-b", "search.sp"], cwd=folder, capture_output=True, text=True, timeout=60)


def run_search(folder, start, step, drive=0.8):
    done = run_deck(folder, start, step, drive)
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


@pytest.mark.parametrize("start, step, code, monitor", [
    (5.7, 0.6, 7, 9.9),     # rising: 9.9 at 7 beats 10.5 at 8
    (14.3, -0.6, 7, 10.1),  # falling: 10.1 at 7 beats 9.5 at 8
    (9.0, 0.3, 3, 9.9),     # 9.9 at 3 beats 10.2 at 4
    (20.0, 0.5, 0, 20.0),   # out of range: the nearest end
])
def test_search_picks_nearest_and_holds_it(tmp_path, start, step, code, monitor):
    values = run_search(tmp_path, start, step)
    assert values["trim_code"] == code
    assert values["held_code"] == pytest.approx(code, abs=1e-6)
    assert values["held_monitor"] == pytest.approx(monitor * 1e6, rel=1e-4)
    assert values["held_temp"] == pytest.approx(0.0, abs=1e-9)
    assert values["held_vdd"] == pytest.approx(1.1, abs=1e-9)


# ---- runs that must stop ---------------------------------------------------

@pytest.mark.parametrize("start, step", [
    (1e9, 0.0),     # dead monitor, no current at any code
    (0.5, 0.05),    # latched, well under a running resistance
])
def test_search_stops_on_a_monitor_that_is_not_running(tmp_path, start, step):
    done = run_deck(tmp_path, start, step, 0.8)
    assert done.returncode != 0
    assert "not a running chip" in done.stdout
    assert "held_code" not in done.stdout


@pytest.mark.parametrize("drive", [0.8003, 0.7997])
def test_search_stops_when_an_input_leaves_vcm(tmp_path, drive):
    done = run_deck(tmp_path, 5.7, 0.6, drive)
    assert done.returncode != 0
    assert "from vcm" in done.stdout


def test_search_runs_with_an_input_just_inside_vcm(tmp_path):
    assert run_search(tmp_path, 5.7, 0.6, 0.8002)["trim_code"] == 7
