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


# ---- drive level of the monitor --------------------------------------------
# The outputs are held 4 mV above vcm, so the slaves' mean level m lies 2 mV
# above vcm. The stand-in monitor conducts exp(33 (mean - m)) times its line,
# so a search that drives it at vcm reads it 6.8 % high and keeps code 6.
def drive_deck(folder, mean_gain, chord_scale, start, step):
    deck = DECK.format(root=ROOT, start=start, step=step, drive=0.8)
    deck = deck.replace("rout    outp outn 1meg",
                        "voutp   outp 0 dc 0.804\nvoutn   outn 0 dc 0.804")
    line = re.search(r"^bmon .*$", deck, flags=re.M)[0]
    across = "(v(mon_p) - v(mon_n))"
    deck = deck.replace(line, line + f" * exp({mean_gain}*((v(mon_p) + v(mon_n))/2 - 0.802))"
                        f" * (1 + {across}*{across}/({chord_scale}*{chord_scale}))")
    (folder / "search.sp").write_text(deck)
    done = subprocess.run([shutil.which("ngspice"), "-b", "search.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", done.stdout, flags=re.M)}


def test_search_drives_the_monitor_at_the_slaves_mean_level(tmp_path):
    values = drive_deck(tmp_path, 33, 1.0, 5.7, 0.6)
    assert values["trim_code"] == 7
    assert values["held_monitor"] == pytest.approx(9.9e6, rel=1e-3)


# The stand-in conducts 1 + (V/5 mV)^2 times its line: 1.25 times with
# 2.5 mV across it, 5 times with 10 mV, which would leave every code under
# 10 Mohm and keep code 15.
def test_search_drives_the_monitor_with_2_5_mv_across(tmp_path):
    values = drive_deck(tmp_path, 0, 5e-3, 7.125, 0.75)
    assert values["trim_code"] == 7
    assert values["held_monitor"] == pytest.approx(9.9e6, rel=1e-3)


# ---- decks that run the search -----------------------------------------------
# The search reads these vectors, so a deck that names a .save list without
# one of them fails at the first operating point.
NEEDED = ["v(xio.code)", "v(trim_temp)", "v(trim_vdd)", "v(inp)", "v(inn)", "v(vcm)",
          "v(outp)", "v(outn)", "i(v.xio.vmonp)"]


def saved_lists():
    found = []
    for deck in sorted((ROOT / "bench").glob("*.sp")):
        text = deck.read_text()
        if "lib/chip.spice" in text:
            for line in re.findall(r"^\.save (.*)$", text, flags=re.M):
                found.append((deck.name, line.split()))
    return found


def test_benches_with_a_save_list_keep_what_the_search_reads():
    lists = saved_lists()
    assert lists, "no bench deck with a .save list found"
    for name, saved in lists:
        missing = [v for v in NEEDED if v not in saved]
        assert not missing, f"{name} does not save {missing}"


def test_a_save_list_without_the_outputs_is_caught(tmp_path, monkeypatch):
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "short.sp").write_text(".include lib/chip.spice\n.save v(vdd) "
                                    + " ".join(v for v in NEEDED if v != "v(outn)") + "\n")
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    with pytest.raises(AssertionError, match=r"short.sp does not save \['v\(outn\)'\]"):
        test_benches_with_a_save_list_keep_what_the_search_reads()
