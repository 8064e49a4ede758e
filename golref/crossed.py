"""t at codes 0 and 63 at each crossed corner, from the short oscillator transient."""

import os
import sys
import tomllib
from pathlib import Path

from golref import oscillator, spice, waveform

CONFIG = spice.ROOT / "tests" / "cases" / "crossed_corners.toml"
MODELS = spice.PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
PROCESS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


def corners(path=CONFIG):
    found = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not found:
        raise ValueError(f"{path} gives no [[corner]]")
    return found


def header(corner):
    """Model sections, temperature and supplies of one corner, as signoff writes them."""
    process = corner["process"]
    passive = {key: corner.get(key, PROCESS[process]) for key in ("res", "cap", "hbt")}
    dvdd = corner.get("params", {}).get("dvdd", corner["vdd"])
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passive['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passive['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".option {spice.signoff_options()}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param dvdd={dvdd}",
        "",
    ])


def main(argv=None):
    codes = [int(value) for value in (sys.argv[1:] if argv is None else argv)] or [0, 63]
    root = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "crossed"))
    failed = 0
    for corner in corners():
        folder = root / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "header.sp"
        path.write_text(header(corner))
        dvdd = corner.get("params", {}).get("dvdd", corner["vdd"])
        point = {"name": corner["name"], "vdd": corner["vdd"], "dvdd": dvdd, "temp": corner["temp"],
                 "header": str(path), "netlist": None, "dir": folder}
        for code in codes:
            print(f"crossed: {corner['name']}, code {code}", flush=True)
            try:
                t_ns = oscillator.run(point, code, folder / f"oscillator_{code}")
            except (spice.SimulationError, waveform.WaveformError) as problem:
                print(f"crossed: {corner['name']} code {code} failed: {problem}", file=sys.stderr)
                failed += 1
                continue
            print(f"{corner['name']} t_{code}_ns = {t_ns:.3f}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
