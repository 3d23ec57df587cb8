"""Kit access"""

import json
import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache

KIT_NAME = "ihp-sg13g2"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = os.path.join(root, KIT_NAME)
    if not os.path.isdir(path):
        raise RuntimeError(f"kit {KIT_NAME} not found under PDK_ROOT ({root})")
    return path


def write_spiceinit(folder):
    """Write folder/.spiceinit for a batch ngspice run in folder: the kit's own, which loads
    the PSP model and names the kit as $PDK_ROOT/$PDK (so the run needs PDK=KIT_NAME set),
    then one thread a run (ngspice evaluates OSDI models on two threads unless told) and no
    progress lines in the log."""
    with open(os.path.join(kit_root(), "libs.tech", "ngspice", ".spiceinit")) as handle:
        text = handle.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(text + "\n* one thread a run, and no progress lines\nset num_threads=1\nset norefvalue\n")


def klayout_tech_dir():
    return os.path.join(kit_root(), "libs.tech", "klayout")


@lru_cache(maxsize=None)
def rules():
    """Rule values in um, by the rule names of the kit's PCell library."""
    path = os.path.join(klayout_tech_dir(), "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    with open(path) as handle:
        return json.load(handle)["techParams"]


def rule(name):
    value = rules()[name]
    if isinstance(value, str):
        raise ValueError(f"rule {name} is not a plain number: {value!r}")
    return float(value)


@lru_cache(maxsize=None)
def layers():
    """GDS layer and datatype by the kit's layer-purpose name, such as Metal1.pin."""
    path = os.path.join(klayout_tech_dir(), "tech", "sg13g2.lyp")
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name] = (int(layer), int(datatype))
    return table


def layer(name):
    try:
        return layers()[name]
    except KeyError:
        raise KeyError(f"layer {name} is not in the kit's layer table") from None


# SI suffixes of the kit's PCell defaults, such as '0.78u', '1.5m' or '40p'
SI_SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(name):
    """PCell default given as a string with an SI suffix, in its SI unit."""
    text = rules()[name]
    if isinstance(text, (int, float)):
        return float(text)
    if text and text[-1] in SI_SCALE:
        return float(text[:-1]) * SI_SCALE[text[-1]]
    return float(text)


def size(name):
    """PCell length default, such as '0.78u', in um."""
    return value(name) * 1e6
