"""Corners and ngspice set-up shared by the generators and the benches."""

import os
import re
import shutil
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "oshcyc.limits.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise FileNotFoundError(f"ihp-sg13g2 not found under {root}")
    return kit


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def header(self):
        models = pdk_root() / "libs.tech" / "ngspice" / "models"
        return "\n".join([
            f".lib {models}/cornerMOSlv.lib mos_{self.process}",
            f".lib {models}/cornerRES.lib res_{self.res}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}",
            f".temp {self.temp}",
            f".param vdd={self.vdd}",
        ])


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    found = []
    for entry in table["corner"]:
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), entry.get("res", "typ"),
                            entry.get("cap", "typ")))
    return found


def corner(name):
    for entry in corners():
        if entry.name == name:
            return entry
    raise KeyError(f"no corner {name!r} in {LIMITS.name}")


def spiceinit(folder):
    """Copy the kit's start-up file beside a deck, with one thread."""
    source = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    text = source.read_text()
    # decks that run side by side share the folder, so the file is replaced whole and
    # never read half written
    target = Path(folder, ".spiceinit")
    partial = Path(folder, f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text + "\nset num_threads=1\n")
    os.replace(partial, target)


def failures(log):
    """Lines of an ngspice log that report a failed run, the time-step failure first."""
    lines = log.splitlines()
    bad = [line[max(line.find("doAnalyses"), 0):].strip() for line in lines
           if "timestep too small" in line.lower()]
    return bad + [line for line in lines if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]


def ngspice(deck, folder, timeout=600):
    """Run one deck in batch mode and return its log; any error raises."""
    if shutil.which("ngspice") is None:
        raise FileNotFoundError("ngspice is not on PATH")
    spiceinit(folder)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root().parent))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=timeout)
    log = run.stdout + run.stderr
    bad = failures(log)
    if run.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck}: {bad[:3]}\n{log[-2000:]}")
    return log
