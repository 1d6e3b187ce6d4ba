# ----------------------------------------------------------------------------
# test_crossings.py
# Sample values outside their rows' limits in the crossings record
# ----------------------------------------------------------------------------
import pytest

from gibres import crossings

LIMITS = {"res_trimmed_mc": (9.0, 11.0, False), "res_trimmed_3sigma": (9.0, 11.0, False),
          "res_trimmed_5pct": (9.5, 10.5, True), "trim_reach": (None, 2.5, False)}

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(f"{line}\n" for line in lines))


def test_values_outside_both_limits_in_both_orders(tmp_path):
    write_values(tmp_path / "a", ['res_trimmed_mc,ss_cold_low sample 6,11.16,Mohm,schematic',
                                  'res_trimmed_mc,ss_cold_low sample 7,8.94,Mohm,schematic',
                                  'res_trimmed_mc,ss_cold_low sample 8,10.0,Mohm,schematic'])
    write_values(tmp_path / "b", ['res_trimmed_mc,ss_cold_low sample 8,10.0,Mohm,schematic',
                                  'res_trimmed_mc,ss_cold_low sample 7,8.94,Mohm,schematic',
                                  'res_trimmed_mc,ss_cold_low sample 6,11.16,Mohm,schematic'])
    first = crossings.misses(tmp_path / "a", LIMITS)
    second = crossings.misses(tmp_path / "b", LIMITS)
    assert sorted(first) == sorted(second)
    assert len(first) == 2
    assert any("sample 6: 11.16" in miss for miss in first)
    assert any("sample 7: 8.94" in miss for miss in first)


def test_statistics_judged_and_stretch_and_nominal_rows_left_out(tmp_path):
    write_values(tmp_path / "a", ['res_trimmed_3sigma,"ss_cold_low, 3sigma of 16 samples",11.2,Mohm,schematic',
                                  'res_trimmed_5pct,ss_cold_low sample 3,10.9,Mohm,schematic',
                                  'res_trimmed_mc,ss_cold_low,11.5,Mohm,schematic',
                                  'trim_reach,ss_cold_low sample 2,2.49,%,schematic'])
    assert crossings.misses(tmp_path / "a", LIMITS) == [
        "res_trimmed_3sigma at ss_cold_low, 3sigma of 16 samples: 11.2 Mohm"]


def test_missing_or_garbled_values_fail(tmp_path):
    assert crossings.misses(tmp_path / "absent", LIMITS) == ["no values.csv in absent"]
    write_values(tmp_path / "a", ['res_trimmed_mc,ss_cold_low sample 6,eleven,Mohm,schematic'])
    with pytest.raises(ValueError):
        crossings.misses(tmp_path / "a", LIMITS)
    write_values(tmp_path / "b", ['nosuchrow,ss_cold_low sample 6,10.0,Mohm,schematic'])
    with pytest.raises(ValueError, match="no configuration"):
        crossings.misses(tmp_path / "b", LIMITS)
