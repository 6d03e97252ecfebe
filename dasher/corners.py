"""Corners of the read slice, taken from the locked limits."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dasher.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def load(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    for entry in data["corner"]:
        values = {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"]}
        values.update(entry.get("params", {}))
        corners[entry["name"]] = values
    return corners


def header(name, overrides=None):
    """The same header that signoff writes for a corner."""
    corners = load()
    if name not in corners:
        raise KeyError(f"unknown corner {name!r}, known: {', '.join(corners)}")
    values = dict(corners[name])
    values.update(overrides or {})
    model = PDK_ROOT / "asap7" / "models" / "ngspice" / f"7nm_{values['process'].upper()}.pm"
    lines = [f"* {name}", f".include {model}", f".temp {values['temp']}"]
    for key in ("vdd", "vddq", "rscale", "cscale", "wirescale"):
        lines.append(f".param {key}={values[key]}")
    return "\n".join(lines) + "\n"


def from_environment():
    """Corner values of a signoff command bench, or None outside signoff."""
    if "SIGNOFF_CORNER" not in os.environ:
        return None
    values = {"name": os.environ["SIGNOFF_CORNER"]}
    for key in ("vdd", "temp", "vddq", "rscale", "cscale", "wirescale"):
        values[key] = float(os.environ[f"SIGNOFF_{key.upper()}"])
    return values
