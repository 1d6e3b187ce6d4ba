# ----------------------------------------------------------------------------
# conftest.py
# Shared fixtures: the compiled Verilog-A model
# ----------------------------------------------------------------------------
import subprocess

import pytest

from gibres.trim import ROOT


@pytest.fixture(scope="session")
def compiled_model(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "gibres.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/gibres.va"), "-o", str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and target.is_file(), done.stdout + done.stderr
    return target
