# ----------------------------------------------------------------------------
# test_plots.py
# Datasheet plots from a synthetic run folder
# ----------------------------------------------------------------------------
import json

import numpy as np

from gibres import plots

PNGS = ["frequency_response.png", "thd_spectrum.png", "noise_density.png",
        "startup.png", "tuning_loops.png", "trim_code.png"]


# ---- synthetic run ---------------------------------------------------------

def write_table(path, columns):
    """wrdata layout: a complex column is written twice, real then imaginary."""
    names, values = [], []
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column)
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(values)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def make_run(folder, corner="tt"):
    spec = folder / "spec"
    freq = np.logspace(0, 5, 101)
    response = 1 / (1 - (freq / 1e3) ** 2 + 1j * np.sqrt(2) * freq / 1e3)
    db = 20 * np.log10(np.abs(response))
    write_table(spec / "model" / corner / "response.txt",
                {"frequency": freq, "transistor_db": db, "model_db": db + 0.1})

    bins = np.arange(50, 4001, 50.0)
    write_table(spec / "thd" / corner / "thd_spectrum.txt",
                {"frequency": bins, "magnitude": np.where(bins == 200, 20e-3, 1e-6)})

    write_table(spec / "noise" / corner / "noise_density.txt",
                {"frequency": freq[:61], "onoise_spectrum": 1.3e-6 * (1 + 1 / freq[:61])})

    time = np.linspace(0, 8e-3, 801)
    write_table(spec / "startup" / corner / "startup_r1.txt",
                {"time": time, "value": 10e6 + 1e9 * np.exp(-time / 0.3e-3)})
    write_table(spec / "startup" / corner / "startup_r1_live.txt", {"live": [10e6]})

    # Run 1 alone carries the loop gain: T = -v1/(1 + v1) with the rest at 0.
    loop = 1e3 / ((1 + 1j * freq) * (1 + 1j * freq / 1e4))
    zero = np.zeros_like(freq, dtype=complex)
    for probe in ("loop_well", "loop_b"):
        write_table(spec / "tuning_loop" / corner / f"{probe}_voltage.txt",
                    {"frequency": freq, "probe_v": -loop / (1 + loop), "probe_i": zero})
        write_table(spec / "tuning_loop" / corner / f"{probe}_current.txt",
                    {"frequency": freq, "probe_v": zero, "probe_i": zero})

    # The sample folder sorts first and is garbled, so only the plain point may be read.
    codes = np.arange(16.0)
    write_table(spec / "trim" / f"{corner}_temp_70.0_vdd_1.3" / "trim_monitor.txt",
                {"v-sweep": codes, "monitor": 7.3e6 + 0.4e6 * codes})
    sample = spec / "trim" / f"{corner}_temp_0.0_vdd_1.1_sample_10001"
    sample.mkdir(parents=True)
    (sample / "trim_monitor.txt").write_text("v-sweep monitor\n0 garbled\n")


# ---- tests -----------------------------------------------------------------

def test_every_plot_from_one_corner(tmp_path):
    make_run(tmp_path / "run")
    out = tmp_path / "plots"
    assert plots.main([str(tmp_path / "run"), "--corner", "tt", "--run", "test run", "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(PNGS)


def test_missing_file_fails_after_the_rest(tmp_path, capsys):
    make_run(tmp_path / "run")
    (tmp_path / "run" / "spec" / "startup" / "tt" / "startup_r1.txt").unlink()
    out = tmp_path / "plots"
    assert plots.main([str(tmp_path / "run"), "--corner", "tt", "--run", "test run", "--out", str(out)]) == 1
    assert "startup_r1.txt" in capsys.readouterr().err
    assert sorted(path.name for path in out.iterdir()) == sorted(set(PNGS) - {"startup.png"})


def test_missing_corner_fails(tmp_path):
    make_run(tmp_path / "run")
    assert plots.main([str(tmp_path / "run"), "--run", "test run", "--out", str(tmp_path / "plots")]) == 1


def test_label_from_report(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"name": "gibres", "commit": "abc1234", "inputs": {}}))
    assert plots.run_label(tmp_path) == "signoff run signoff/gibres.toml on abc1234"
