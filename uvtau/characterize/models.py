# ==============================================================================
# models.py  kit model libraries of each corner
# ==============================================================================

import os
import re


class ModelError(RuntimeError):
    pass


MODEL_DIR = "ihp-sg13g2/libs.tech/ngspice/models"

# ---- model list --------------------------------------------------------------

# Library file, the corner key that picks its section, and the sections.
LIBRARIES = [
    ("cornerMOShv.lib", "process", {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff",
                                    "sf": "mos_sf", "fs": "mos_fs"}),
    ("cornerHBT.lib",   "hbt",     {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}),
    ("cornerRES.lib",   "res",     {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}),
    ("cornerCAP.lib",   "cap",     {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}),
]

# ---- devices and their libraries ---------------------------------------------

DEVICES = {
    "npn13G2":      "cornerHBT.lib",
    "sg13_hv_nmos": "cornerMOShv.lib",
    "sg13_hv_pmos": "cornerMOShv.lib",
    "rppd":         "cornerRES.lib",
    "cap_cmim":     "cornerCAP.lib",
}


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not os.path.isdir(root):
        raise ModelError(f"PDK_ROOT {root} is no folder")
    return root


def devices_in(text):
    """Kit device names instantiated by X lines of a SPICE text."""
    found = set()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "xX":
            continue
        names = [w for w in words[1:] if "=" not in w]
        if names and names[-1] in DEVICES:
            found.add(names[-1])
    return found


def library_lines(corner, texts=()):
    """The .lib lines of a corner, checked against the devices that the texts use."""
    listed = {name for name, _, _ in LIBRARIES}
    for text in texts:
        for device in sorted(devices_in(text)):
            if DEVICES[device] not in listed:
                raise ModelError(f"{device} needs {DEVICES[device]}, which is not in the "
                                 f"model list of corner {corner['name']}")
    folder = os.path.join(pdk_root(), MODEL_DIR)
    lines = []
    for name, key, sections in LIBRARIES:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise ModelError(f"{name}: no such model library in {folder}")
        value = corner.get(key, "typ")
        if value not in sections:
            raise ModelError(f"{name}: no section for {key} = {value} "
                             f"at corner {corner['name']}")
        lines.append(f".lib {path} {sections[value]}")
    return lines
