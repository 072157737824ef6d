from dataclasses import dataclass
from pathlib import Path

from .. import magic
from ..block import MIM_PLATES, mim_array
from ..magic import ExtractError

EXTRACTED = Path("build/extracted/ldo18.spice")  # written by signoff extract signoff/ldo18.toml ldo18

# Model nodes and their names in that netlist. signoff extract names inner nets after the
# schematic (xota/D1 becomes xota_d1), so D1 and TAIL need no label in the layout.
NETS = {
    "VOUT": ("vout", "vsense"),  # the benches tie VSENSE to VOUT
    "GATE": ("gate",),
    "VFB": ("vfb",),
    "D1": ("xota_d1",),
    "TAIL": ("xota_tail",),
    "VIN": ("vin",),
}
TO_GROUND = {"VOUT": "c_vout", "GATE": "c_gate", "VFB": "c_vfb", "D1": "c_d1", "TAIL": "c_tail"}
COUPLINGS = {
    frozenset(("GATE", "VOUT")): "c_gate_vout",
    frozenset(("GATE", "VIN")): "c_gate_vin",
    frozenset(("VOUT", "VIN")): "c_vout_vin",
}
MIM = "sky130_fd_pr__cap_mim_m3_1"


@dataclass(frozen=True)
class Wiring:
    values: dict  # F by OurParameters field, every one of TO_GROUND and COUPLINGS
    lumped: tuple  # (net, net, F) between two model nodes that the model has no branch for


def node(net):
    """The model node of a netlist net, or None for one that is AC ground in the comparison."""
    for name, nets in NETS.items():
        if net.lower() in nets:
            return name
    return None


def wiring(path):
    """The model's wiring capacitances from the C elements of the flat netlist at PATH.

    A capacitor from a model node to any other net is taken to VSS, since VSS, VREF, IBIAS
    and the OTA's enable nets carry no signal in the sweeps. The three couplings of GATE,
    VOUT and VIN have branches of their own. Any other coupling between two model nodes is
    taken to VSS at both ends and listed in Wiring.lumped.
    """
    values = dict.fromkeys([*TO_GROUND.values(), *COUPLINGS.values()], 0.0)
    seen = set()
    lumped = []
    for first, second, value in magic.capacitors(path):
        if value < 0:
            raise ExtractError(f"{path}: {first} to {second} has a negative capacitance, {value:g} F")
        seen.update((first.lower(), second.lower()))
        ends = (node(first), node(second))
        if ends[0] == ends[1]:
            continue
        pair = frozenset(ends)
        if pair in COUPLINGS:
            values[COUPLINGS[pair]] += value
            continue
        if None not in ends:
            lumped.append((first, second, value))
        for end in ends:
            if end in TO_GROUND:
                values[TO_GROUND[end]] += value
    missing = [net for nets in NETS.values() for net in nets if net not in seen]
    if missing:
        raise ExtractError(f"{path} has no capacitance on {', '.join(missing)}")
    return Wiring(values, tuple(sorted(lumped, key=lambda item: -item[2])))


def mims(path):
    """{'CC': [instance, ...], 'C_VRM': [...], 'CFF': [...]} of the MIM units in the flat netlist at PATH."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path} was not written; run signoff extract signoff/ldo18.toml ldo18")
    found = {array: [] for array in MIM_PLATES}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "xX" or MIM not in line:
            continue
        nets = [word for word in words[1:] if "=" not in word][:-1]
        if len(nets) != 2:
            raise ExtractError(f"{path}:{number}: a MIM unit needs two nets, not {' '.join(nets) or 'none'}")
        part = mim_array(*nets)
        if part is None:
            raise ExtractError(f"{path}:{number}: a MIM unit from {nets[0]} to {nets[1]} is neither CC, the decap nor CFF")
        found[part].append(words[0].lower())
    return found
