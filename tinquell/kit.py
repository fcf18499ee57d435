"""The kit's model libraries and the specification's corners."""

import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tinquell.limits.toml"


def pdk_root():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def load_corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {}
    for corner in limits["corner"]:
        params = corner.get("params", {})
        corners[corner["name"]] = {
            "name": corner["name"], "process": corner["process"], "vdd": corner["vdd"],
            "temp": corner["temp"], "vddh": params["vddh"], "vex": params["vex"],
            "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
        }
    return corners


CORNERS = load_corners()


def model_lines(corner):
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
    ]


def spiceinit_text():
    text = (pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    return text + "\nset num_threads=1\n"
