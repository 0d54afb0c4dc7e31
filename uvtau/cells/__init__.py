# ==============================================================================
# __init__.py  registry of the uvtau cells
# ==============================================================================

import importlib

NAMES = ["DLYE_X1", "ITAIL_PD", "DLYP4", "RBIAS"]
BLOCKS = ["RING24"]


def load(name):
    if name not in NAMES + BLOCKS:
        raise KeyError(f"no uvtau cell named {name}")
    return importlib.import_module(f"uvtau.cells.{name.lower()}")
