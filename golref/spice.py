"""ngspice runs for command benches."""

import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings from signoff's environment, or typical when run by hand."""
    env = os.environ
    return {
        "name": env.get("SIGNOFF_CORNER", "typical"),
        "vdd": float(env.get("SIGNOFF_VDD", "1.2")),
        "dvdd": float(env.get("SIGNOFF_DVDD", env.get("SIGNOFF_VDD", "1.2"))),
        "temp": float(env.get("SIGNOFF_TEMP", "27")),
        "header": env.get("SIGNOFF_HEADER"),
        "netlist": env.get("SIGNOFF_NETLIST"),
        "dir": Path(env.get("SIGNOFF_DIR", ROOT / "build" / "manual")),
    }


def signoff_options(config=ROOT / "signoff" / "golref.toml"):
    """The simulator options that signoff puts in every header, so that hand runs match it."""
    options = tomllib.loads(Path(config).read_text()).get("spice", {}).get("options")
    if not options:
        raise SimulationError(f"{config} gives no [spice] options")
    return options


def header_lines(point):
    """Model and corner lines: signoff's header, or the typical corner for a run by hand."""
    if point["header"]:
        return [f".include {point['header']}"]
    models = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
    return [
        f".option {signoff_options()}",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".temp {point['temp']}",
        f".param vdd={point['vdd']}",
        f".param dvdd={point['dvdd']}",
    ]


def netlist_lines(point, cells):
    """Leaf cells: signoff's netlist, or the schematics in spice/ for a run by hand."""
    if point["netlist"]:
        return [f".include {point['netlist']}"]
    return [f".include {ROOT / 'spice' / (cell + '.spice')}" for cell in cells]


def write_spiceinit(folder):
    osdi = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", timeout=3600, usage=None):
    """Run one deck in batch mode in its own folder; return the log text.

    usage, a dict, receives the run's own CPU seconds under "cpu_s", so that runs side by side
    are timed apart.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT)
        expired = []
        timer = threading.Timer(timeout, lambda: (expired.append(True), process.kill()))
        timer.start()
        try:
            _, status, rusage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired:
        raise SimulationError(f"ngspice ran past {timeout} s in {path}; see {log}")
    if usage is not None:
        usage["cpu_s"] = rusage.ru_utime + rusage.ru_stime
    text = log.read_text(errors="replace")
    if process.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small",
                                            text, re.M | re.I):
        raise SimulationError(f"ngspice failed in {path}; see {log}")
    return text


def figures(text):
    """Figures printed as 'name = number'."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[match.group(1).lower()] = float(match.group(2))
    return found
