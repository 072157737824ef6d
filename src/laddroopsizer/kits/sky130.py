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
# kind: (family, polarity, SPICE subcircuit, gencell defaults procedure in sky130A.tcl, or a tuple of them for a
# device that the kit draws only at the fixed width of each)
DEVICE_TABLE = {
    "nfet_g5v0d10v5": ("mosfet", "n", "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"),
    "pfet_g5v0d10v5": ("mosfet", "p", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"),
    "nfet_01v8": ("mosfet", "n", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8"),
    "pfet_01v8": ("mosfet", "p", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8"),
    "res_xhigh_po": ("resistor", "", "sky130_fd_pr__res_xhigh_po", (
        "sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__res_xhigh_po_0p69", "sky130_fd_pr__res_xhigh_po_1p41",
        "sky130_fd_pr__res_xhigh_po_2p85", "sky130_fd_pr__res_xhigh_po_5p73")),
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
# name: (value in um, or um2 for an area, and the rule that holds the same value in the kit's KLayout decks
# sky130A_mr.drc or sky130A.lydrc, or in Magic's sky130A.tech, where a sum is named as Magic writes it)
RULES = {
    # diffusion and wells
    "diff.width": (0.29, "diff/tap.14"),
    "diff.space": (0.3, "diff/tap.15a"),
    "diff.tap_space": (0.27, "diff/tap.3"),
    "gate.tap_space": (0.3, "poly.6"),
    "nwell.width": (0.84, "nwell.1"),
    "nwell.hv_pdiff_enclosure": (0.33, "diff/tap.17"),
    "hvi.width": (0.6, "hvi.1"),
    "hvntm.diff_enclosure": (0.185, "hvntm.3"),
    "hvntm.width": (0.7, "hvntm.1"),
    "hvntm.space": (0.7, "hvntm.2"),
    "implant.diff_enclosure": (0.125, "n/psdm.5a"),
    "implant.width": (0.38, "nsdm.2"),

    # poly
    "poly.space": (0.21, "poly.2"),
    "poly.diff_space": (0.075, "poly.4"),
    "poly.tap_space": (0.055, "poly.5"),
    "gate.endcap": (0.13, "poly.8"),
    "gate.diff_extension": (0.25, "poly.7"),

    # licon and npc
    "licon.size": (0.17, "licon.1"),
    "licon.gate_space": (0.055, "licon.11"),
    "licon.poly_diff_space": (0.19, "licon.14"),
    "licon.poly_pdiff_space": (0.235, "licon.9 + psdm.5a"),
    "diff.licon_enclosure": (0.04, "licon.5a"),
    "diff.licon_enclosure_end": (0.06, "licon.5c"),
    "poly.licon_enclosure": (0.05, "licon.8"),
    "poly.licon_enclosure_end": (0.08, "licon.8a"),
    "npc.licon_enclosure": (0.1, "licon.15"),
    "npc.width": (0.27, "npc.1"),
    "npc.diff_licon_space": (0.09, "licon.4"),

    # li and mcon
    "li.width": (0.17, "li.1"),
    "li.space": (0.17, "li.3"),
    "li.area": (0.0561, "li.6"),
    "li.licon_enclosure": (0.08, "li.5"),
    "mcon.size": (0.17, "ct.1"),
    "met1.mcon_enclosure_end": (0.06, "m1.5"),

    # met1 and via1
    "met1.width": (0.14, "m1.1"),
    "met1.space": (0.14, "m1.2"),
    "met1.wide_space": (0.28, "m1.3ab"),
    "met1.area": (0.083, "m1.6"),
    "via1.size": (0.15, "via.1a"),
    "via1.space": (0.17, "via.2"),
    "met1.via1_enclosure": (0.055, "via.4a"),
    "met1.via1_enclosure_end": (0.085, "via.5a"),
    "met2.via1_enclosure": (0.055, "m2.4"),
    "met2.via1_enclosure_end": (0.085, "m2.5"),

    # met2 and via2
    "met2.width": (0.14, "m2.1"),
    "met2.space": (0.14, "m2.2"),
    "met2.wide_space": (0.28, "m2.3ab"),
    "met2.area": (0.0676, "m2.6"),
    "via2.size": (0.2, "via2.1a"),
    "via2.space": (0.2, "via2.2"),
    "met2.via2_enclosure": (0.04, "via2.4"),
    "met2.via2_enclosure_end": (0.085, "via2.5"),
    "met3.via2_enclosure": (0.065, "m3.4"),
    "met3.via2_enclosure_end": (0.085, "m3.5"),

    # met3, via3 and met4
    "met3.width": (0.3, "m3.1"),
    "met3.space": (0.3, "m3.2"),
    "met3.area": (0.24, "m3.6"),
    "via3.size": (0.2, "via3.1"),
    "via3.space": (0.2, "via3.2"),
    "met3.via3_enclosure": (0.06, "via3.4"),
    "met3.via3_enclosure_end": (0.09, "via3.5"),
    "met4.via3_enclosure": (0.065, "m4.3"),
    "met4.via3_enclosure_end": (0.085, "m4.5"),
    "met4.width": (0.3, "m4.1"),
    "met4.space": (0.3, "m4.2"),
    "met4.area": (0.24, "m4.4a"),

    # rings
    "licon.space": (0.17, "licon.2"),
    "mcon.space": (0.19, "ct.2"),
    "tap.licon_enclosure": (0.12, "licon.7"),
    "met1.mcon_enclosure": (0.03, "791_m1.4"),
    "implant.tap_enclosure": (0.125, "psd.5b"),
    "implant.space": (0.38, "psdm.1"),
    "nwell.ntap_enclosure": (0.18, "diff/tap.10"),
    "nwell.hv_ntap_enclosure": (0.33, "diff/tap.19"),
    "hvi.tap_enclosure": (0.18, "hvdifftap.22"),
    "hv.ndiff_ptap_space": (0.37, "diff/tap.15b"),
    "hv.ndiff_nwell_space": (0.43, "hvdifftap.24"),

    # mim
    "capm.space": (0.84, "capm.2a"),
    "capm.plate_space": (1.2, "capm.2b"),
    "met3.capm_enclosure": (0.14, "capm.3"),
    "capm.via3_enclosure": (0.14, "capm.4"),

    # divider
    "xpc.li_width": (0.35, "licon.1b + 2 * li.5"),  # li over a resistor contact, one 0.19 um licon wide
    "xpc.li_area": (0.7, "licon.1c"),  # li over a resistor contact, 2.0 um of licon long
    "xpc.licon_space": (0.51, "licon.2c"),  # resistor licons side by side, along their 2.0 um edges
    "xhrpoly.width": (0.35, "P+ poly.1a"),  # the body as Magic sees it, between the heads
    "poly_res.space": (0.48, "poly.9"),  # poly resistor to other poly or to diff and tap
    "urpm.width": (1.27, "urpm.1a"),
    "urpm.poly_res_enclosure": (0.2, "rpm.3"),
    "psdm.poly_res_enclosure": (0.11, "rpm.4"),
    "npc.poly_res_enclosure": (0.095, "rpm.5"),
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
    widths: tuple = ()  # um, the only widths allowed, where the kit has fixed ones
    bins: tuple = ()  # (lmin, lmax, wmin, wmax) in um of each model bin that every process section has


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


def read_fixed_widths(text, kind, procedures):
    """wmin, lmin and the widths of a device that the kit has at fixed widths, one procedure for each."""
    widths, least_lengths = [], {}
    for procedure in procedures:
        values = read_defaults(text, procedure)
        missing = [key for key in ("wmin", "wmax", "lmin") if key not in values]
        if missing:
            raise KitError(f"the defaults of {procedure} in sky130A.tcl give no {' or '.join(missing)}")
        width = float(values["wmin"])
        if float(values["wmax"]) != width:
            raise KitError(f"the defaults of {procedure} in sky130A.tcl allow wmin {values['wmin']} to wmax "
                           f"{values['wmax']}, not one fixed width")
        widths.append(width)
        least_lengths[procedure] = float(values["lmin"])
    if len(set(least_lengths.values())) > 1:
        found = ", ".join(f"{procedure} {value:g}" for procedure, value in least_lengths.items())
        raise KitError(f"the widths of {kind} differ in lmin ({found} um)")
    return tuple(sorted(widths)), least_lengths[procedures[0]]


def section_files(root):
    """The model files of each process section that corners.library_header can load, by section."""
    from .. import corners  # corners imports this module, so it is imported here

    library = kit_file(root, corners.LIBRARY)
    files = {}
    for section in re.findall(r"^\.lib\s+(\S+)\s*$", library.read_text(), re.M):
        try:
            header = corners.library_header(corners.Corner(name=section, process=section, vdd=1.8, temp=27.0), root)
        except corners.OwnPassives:
            continue
        except corners.CornerError as error:
            raise KitError(str(error)) from None
        files[section] = [Path(path) for path in re.findall(r'^\.include "(.*)"$', header, re.M)]
    if not files:
        raise KitError(f"no process section of {library} can be loaded with the corners' own res and cap files")
    return files


def subcircuits(text, models):
    """The text of each subcircuit of MODELS that a model file defines, by model."""
    # a search for a newline runs far faster than ^ in MULTILINE mode over the 2 MB of models_fet.spice
    text = "\n" + text
    found = {}
    pattern = r"\n\.subckt[ \t]+(" + "|".join(re.escape(model) for model in models) + r")\s"
    for match in re.finditer(pattern, text, re.I):
        model = match.group(1)
        end = re.compile(r"\n\.ends\b", re.I).search(text, match.end())
        if end is None:
            raise KitError(f"subcircuit {model} has no .ends")
        found[model] = text[match.start():end.start()]
    return found


BIN_EDGES = {key: re.compile(key + r"\s*=\s*(\S+)") for key in ("lmin", "lmax", "wmin", "wmax")}


def card_value(card, key):
    """The one value of a parameter on a lower-case model card, or None where it is absent or given twice."""
    values = {match.group(1) for match in BIN_EDGES[key].finditer(card) if card[match.start() - 1] in " \t\n+"}
    return values.pop() if len(values) == 1 else None


def read_bins(model, body):
    """The (lmin, lmax, wmin, wmax) bins in um of the binned model cards of one MOSFET subcircuit."""
    instance = re.search(r"\nM\S*[ \t]+(?:\S+[ \t]+){4}(\S+)", body, re.I)
    if instance is None:
        raise KitError(f"subcircuit {model} holds no MOSFET")
    name = instance.group(1)
    cards = re.findall(rf"\n\.model[ \t]+{re.escape(name)}\.(\d+)[ \t]+\w+([^\n]*(?:\n\+[^\n]*)*)", body, re.I)
    if not cards:
        raise KitError(f"subcircuit {model} has no binned model cards {name}.N")
    bins = set()
    for number, card in cards:
        lowered = card.lower()
        values = [card_value(lowered, key) for key in BIN_EDGES]
        try:
            edges = tuple(round(float(value) * 1e6, 6) for value in values)
        except (TypeError, ValueError):
            raise KitError(f"model card {name}.{number} of {model} gives no plain lmin, lmax, wmin and wmax") from None
        if not (edges[0] < edges[1] and edges[2] < edges[3]):
            raise KitError(f"model card {name}.{number} of {model} has an empty bin {edges} um")
        bins.add(edges)
    return frozenset(bins)


def common_bins(first, second):
    """The parts of the bins of FIRST that SECOND covers too."""
    if first == second:
        return first
    parts = set()
    for one in first:
        for other in second:
            lmin, lmax = max(one[0], other[0]), min(one[1], other[1])
            wmin, wmax = max(one[2], other[2]), min(one[3], other[3])
            if lmin < lmax and wmin < wmax:
                parts.add((lmin, lmax, wmin, wmax))
    return frozenset(parts)


def read_model_bins(root, models):
    """The bins of each MOSFET model that every loadable process section has.

    A section's own includes are read, not the files that they include in turn,
    which define none of the MOSFETs that DEVICE_TABLE names.
    """
    # every file is read once, as the sections share most of them
    found = {}
    bins = {}
    for section, paths in section_files(root).items():
        defined = {}
        for path in paths:
            if path not in found:
                bodies = subcircuits(path.read_text(errors="replace"), models)
                found[path] = {model: read_bins(model, body) for model, body in bodies.items()}
            for model, section_bins in found[path].items():
                if model in defined:
                    raise KitError(f"section '{section}' defines {model} twice, in {defined[model][0]} and {path}")
                defined[model] = (path, section_bins)
        for model in models:
            if model not in defined:
                raise KitError(f"no model file of section '{section}' defines {model}")
            section_bins = defined[model][1]
            bins[model] = common_bins(bins[model], section_bins) if model in bins else section_bins
    for model, common in bins.items():
        if not common:
            raise KitError(f"no size of {model} falls in a model bin of every process section")
    return {model: tuple(sorted(common)) for model, common in bins.items()}


def read_devices(root):
    text = kit_file(root, "libs.tech/magic/sky130A.tcl").read_text()

    # Only the MOSFETs have binned model cards. The subcircuits of res_xhigh_po and cap_mim_m3_1 work R and C
    # out of w and l, so Magic's limits stay their only ones.
    mosfets = [model for family, _, model, _ in DEVICE_TABLE.values() if family == "mosfet"]
    model_bins = read_model_bins(root, mosfets)
    devices = {}
    for kind, (family, polarity, model, procedure) in DEVICE_TABLE.items():
        if isinstance(procedure, tuple):
            widths, least_length = read_fixed_widths(text, kind, procedure)
            devices[kind] = DeviceType(kind=kind, family=family, polarity=polarity, model=model, wmin=widths[0],
                                       lmin=least_length, wmax=widths[-1], widths=widths)
            continue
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
            bins=model_bins.get(model, ()),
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
