"""Design rules for the hand-written netlists that the sign-off tool does not check."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
KIT_PASSIVES = {"cap_cmim", "rppd", "rsil", "cparasitic", "ptap1", "ntap1"}
JUNCTION_PARAMS = ("as", "ad", "ps", "pd")


def logical_lines(text):
    """Join continuation lines and drop comments, keeping the first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def subckt_names(text):
    return {line.split()[1].lower() for _, line in logical_lines(text)
            if line.lower().startswith(".subckt")}


def instances(text):
    """Yield (line number, name, model, parameters) for each x or m instance."""
    for number, line in logical_lines(text):
        if not line.lower().startswith(("x", "m")):
            continue
        tokens = line.split()
        positional = [t for t in tokens[1:] if "=" not in t]
        params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
        yield number, tokens[0], positional[-1].lower(), params


def violations(text, own_subckts, lumped_allowed=False):
    """Return a list of rule violations found in one netlist text."""
    found = []
    known = KIT_MOS | KIT_PASSIVES | own_subckts
    for number, line in logical_lines(text):
        if line.startswith("."):
            continue
        first = line[0].lower()
        if first in "xm":
            continue
        if lumped_allowed and first in "lr":
            continue
        found.append(f"line {number}: element {line.split()[0]} is not a kit device")
    for number, name, model, params in instances(text):
        if model not in known:
            found.append(f"line {number}: {name} uses unknown subcircuit {model}")
        if name[0].lower() == "m" and model not in KIT_MOS:
            found.append(f"line {number}: {name} is a MOS element without a kit model")
        if model in KIT_MOS:
            missing = [p for p in JUNCTION_PARAMS if p not in params]
            if missing:
                found.append(f"line {number}: {name} lacks {' '.join(missing)}")
        if model in own_subckts and "m" in params:
            found.append(f"line {number}: {name} has m= on an own subcircuit")
    return found


def project_subckts():
    names = set()
    for path in list((ROOT / "circuits").glob("*.spice")) + list((ROOT / "models").glob("*.spice")):
        names |= subckt_names(path.read_text())
    return names
