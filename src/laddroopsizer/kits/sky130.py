import functools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import KitError

NAME = "sky130"
VARIANT = "sky130A"
GRID = 0.005  # um, manufacturing grid

# DEVICES
# kind: (family, polarity, SPICE subcircuit, gencell defaults procedure in sky130A.tcl)
DEVICE_TABLE = {
    "nfet_g5v0d10v5": ("mosfet", "n", "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"),
    "pfet_g5v0d10v5": ("mosfet", "p", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"),
    "nfet_01v8": ("mosfet", "n", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8"),
    "pfet_01v8": ("mosfet", "p", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8"),
    "res_xhigh_po": ("resistor", "", "sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_xhigh_po_0p35"),
    "cap_mim_m3_1": ("capacitor", "", "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_1"),
}
THICK_OXIDE = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# LAYERS
# the drawer's names against the layer names of the kit's KLayout layer properties
LAYER_NAMES = {
    "nwell": "nwell.drawing",
    "diff": "diff.drawing",
    "tap": "tap.drawing",
    "poly": "poly.drawing",
    "poly_res": "poly.res",
    "licon": "licon1.drawing",
    "li": "li1.drawing",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "via1": "via.drawing",
    "met2": "met2.drawing",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "via3": "via3.drawing",
    "met4": "met4.drawing",
    "capm": "capm.drawing",
    "nsdm": "nsdm.drawing",
    "psdm": "psdm.drawing",
    "hvi": "hvi.drawing",
    "hvntm": "hvntm.drawing",
    "npc": "npc.drawing",
    "rpm": "rpm.drawing",
    "boundary": "prBoundary.boundary",
    "li_label": "li1.label",
    "met1_label": "met1.label",
    "met2_label": "met2.label",
    "met3_label": "met3.label",
    "met4_label": "met4.label",
    "li_pin": "li1.pin",
    "met1_pin": "met1.pin",
    "met2_pin": "met2.pin",
    "met3_pin": "met3.pin",
    "met4_pin": "met4.pin",
}
# layers that the layer properties leave out, read from the DRC deck's polygons() lines
DECK_LAYER_NAMES = {"urpm": "urpm"}

# DRAWING RULES
# name: (value in um, rule of the kit's KLayout deck sky130A_mr.drc that holds the same value)
RULES = {
    "licon.size": (0.17, "licon.1"),
    "mcon.size": (0.17, "ct.1"),
    "via1.size": (0.15, "via.1a"),
}

# metal stack, bottom up, with the cut below each metal
METALS = ("li", "met1", "met2", "met3", "met4")
CUTS = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}


@dataclass(frozen=True)
class DeviceType:
    kind: str
    family: str
    polarity: str
    model: str
    wmin: float
    lmin: float
    wmax: float | None = None
    lmax: float | None = None
    thick_oxide: bool = False


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    grid: float
    devices: dict = field(repr=False)
    layers: dict = field(repr=False)
    rules: dict = field(repr=False)

    def device(self, kind):
        try:
            return self.devices[kind]
        except KeyError:
            raise KitError(f"kit {self.name} has no device '{kind}'") from None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{name}'") from None

    def rule(self, name):
        try:
            return self.rules[name][0]
        except KeyError:
            raise KitError(f"kit {self.name} has no drawing rule '{name}'") from None

    def on_grid(self, value):
        steps = value / self.grid
        return abs(steps - round(steps)) < 1e-6


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    path = Path(root) / VARIANT
    if not path.is_dir():
        raise KitError(f"{path} does not exist; PDK_ROOT must hold {VARIANT}")
    return path


def kit_file(root, relative):
    path = root / relative
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


def read_defaults(text, procedure):
    match = re.search(r"proc sky130::" + re.escape(procedure) + r"_defaults \{\} \{\s*return \{(.*?)\}\s*\}", text, re.S)
    if match is None:
        raise KitError(f"sky130A.tcl has no defaults for {procedure}")
    words = re.sub(r"\{[^{}]*\}", "{}", match.group(1)).replace("\\", " ").split()
    return dict(zip(words[0::2], words[1::2]))


def read_devices(root):
    text = kit_file(root, "libs.tech/magic/sky130A.tcl").read_text()
    devices = {}
    for kind, (family, polarity, model, procedure) in DEVICE_TABLE.items():
        values = read_defaults(text, procedure)
        devices[kind] = DeviceType(
            kind=kind,
            family=family,
            polarity=polarity,
            model=model,
            wmin=float(values["wmin"]),
            lmin=float(values["lmin"]),
            wmax=float(values["wmax"]) if "wmax" in values else None,
            lmax=float(values["lmax"]) if "lmax" in values else None,
            thick_oxide=kind in THICK_OXIDE,
        )
    return devices


def read_layers(root):
    text = kit_file(root, "libs.tech/klayout/tech/sky130A.lyp").read_text()
    found = {name: (int(layer), int(datatype))
             for name, layer, datatype in re.findall(r"<name>(\S+) - (\d+)/(\d+)</name>", text)}
    deck = kit_file(root, "libs.tech/klayout/drc/sky130A_mr.drc").read_text()
    in_deck = {name: (int(layer), int(datatype))
               for name, layer, datatype in re.findall(r"^(\w+) = polygons\((\d+), (\d+)\)", deck, re.M)}

    layers = {}
    for ours, theirs in LAYER_NAMES.items():
        if theirs not in found:
            raise KitError(f"sky130A.lyp has no layer {theirs}")
        layers[ours] = found[theirs]
    for ours, theirs in DECK_LAYER_NAMES.items():
        if theirs not in in_deck:
            raise KitError(f"sky130A_mr.drc has no layer {theirs}")
        layers[ours] = in_deck[theirs]
    return layers


@functools.lru_cache(maxsize=None)
def kit():
    root = pdk_root()
    return Kit(name=NAME, root=root, grid=GRID, devices=read_devices(root), layers=read_layers(root), rules=RULES)
