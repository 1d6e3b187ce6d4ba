# ----------------------------------------------------------------------------
# test_bins.py
# Every MOS geometry of ip/ passes the model check
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from gibres.bins import PROCESSES, ROOT, BinError, check, geometries

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("process", PROCESSES)
def test_ip_geometries_pass_the_model_check(process):
    devices = geometries(sorted((ROOT / "ip").glob("*.spice")))
    assert check(devices, process) == []


# ---- the check itself ------------------------------------------------------

@pytest.mark.parametrize("width, length", [
    (0.42, 20.0),   # exactly L = 20 um
    (1.0, 19.9),    # the W = 1 um bin at long L
])
def test_known_bad_bins_are_rejected(width, length):
    # both have a negative Pclm at ss
    assert check([("sky130_fd_pr__pfet_01v8", width, length)], "ss") != []


@pytest.mark.parametrize("width, length", [(0.42, 19.9), (1.2, 19.9)])
def test_neighbouring_bins_pass(width, length):
    assert check([("sky130_fd_pr__pfet_01v8", width, length)], "ss") == []


def test_geometries_reads_sizes():
    assert geometries([CASES / "bins_two_devices.spice"]) == [
        ("sky130_fd_pr__nfet_01v8", 2.0, 8.0), ("sky130_fd_pr__pfet_01v8", 40.0, 1.5)]


def test_device_without_length_fails():
    with pytest.raises(BinError):
        geometries([CASES / "bins_no_length.spice"])


def test_file_without_devices_fails():
    with pytest.raises(BinError):
        geometries([CASES / "probe_garbled.txt"])
