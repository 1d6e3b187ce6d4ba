# ----------------------------------------------------------------------------
# bins.py
# MOS geometries of the IP through ngspice's model check
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]

DEVICE = re.compile(r"^x\S+\s.*?\b(sky130_fd_pr__[np]fet_\w+)\b(.*)$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.]+)\b", re.I)
FATAL = re.compile(r"fatal|error|not positive|could not find", re.I)


class BinError(ValueError):
    """A device line could not be read, or ngspice rejected a geometry."""


# ---- geometries ------------------------------------------------------------

def geometries(paths):
    """Every (model, w, l) in the SPICE files, from instance lines of kit MOS devices."""
    found = set()
    for path in paths:
        for number, line in enumerate(Path(path).read_text().splitlines(), 1):
            match = DEVICE.match(line.strip())
            if not match:
                continue
            sizes = dict((key.lower(), value) for key, value in SIZE.findall(match[2]))
            if set(sizes) != {"w", "l"}:
                raise BinError(f"{path}:{number}: no w and l on {match[1]}")
            found.add((match[1].lower(), float(sizes["w"]), float(sizes["l"])))
    if not found:
        raise BinError("no MOS device found")
    return sorted(found)


# ---- model check -----------------------------------------------------------

def header(process):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not kit.is_dir():
        raise BinError(f"no sky130A models under {kit}")
    files = [f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    return "\n".join(lines + [f".include {kit / name}" for name in files])


def check(devices, process):
    """Run every geometry once at one process corner with the model check on; return the rejections."""
    body = []
    for k, (model, width, length) in enumerate(devices):
        source = "vdd" if "pfet" in model else "0"
        body.append(f"x{k} d{k} mid {source} {source} {model} w={width} l={length}")
        body.append(f"r{k} d{k} mid 1meg")
    deck = "\n".join([f"model check {process}", header(process), "vdd vdd 0 1.2", "vmid mid 0 0.6",
                      *body, ".control", "op", "echo \"check_done = 1\"", ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        # ngbehavior as in the kit's own start-up file, without ng_nomodcheck
        Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        Path(folder, "check.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=300, env={**os.environ, "SPICE_USERINIT_DIR": folder})
    log = done.stdout + done.stderr
    rejected = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if done.returncode != 0 and not rejected:
        rejected.append(f"ngspice exited {done.returncode}")
    if not rejected and "check_done = 1" not in log:
        rejected.append("ngspice printed no result")
    return rejected
