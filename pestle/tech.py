"""SKY130 layer map and the design rules that wiring needs."""

from dataclasses import dataclass, field

KIT = "sky130A"
GRID_NM = 5
DBU_UM = 0.001

# GDS LAYERS
DRAWING = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

PIN_DATATYPE = 16
LABEL_DATATYPE = 5

METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
CONTACTED = ("poly", "diff", "tap")


class TechError(ValueError):
    pass


def layer(name):
    try:
        return DRAWING[name]
    except KeyError:
        raise TechError(f"unknown layer {name!r}; known layers: {', '.join(DRAWING)}") from None


def pin_layer(name):
    if name not in METALS:
        raise TechError(f"no pin purpose on {name!r}; pins go on {', '.join(METALS)}")
    return (DRAWING[name][0], PIN_DATATYPE)


def label_layer(name):
    if name not in METALS:
        raise TechError(f"no label purpose on {name!r}; labels go on {', '.join(METALS)}")
    return (DRAWING[name][0], LABEL_DATATYPE)


# RULES
# Every value is in nm (areas in nm2) and was read from the kit's KLayout deck
# (sky130A.lydrc) and Magic tech file (sky130A.tech); the rule names are the deck's.

@dataclass(frozen=True)
class MetalRule:
    width: int
    spacing: int
    area: int
    rules: tuple = ()

    @property
    def width_um(self):
        return self.width * DBU_UM

    @property
    def spacing_um(self):
        return self.spacing * DBU_UM

    @property
    def area_um2(self):
        return self.area * DBU_UM * DBU_UM


@dataclass(frozen=True)
class Enclosure:
    """Enclosure of a cut on every side, and on at least one pair of opposite sides."""

    sides: int
    ends: int

    def __post_init__(self):
        if self.ends < self.sides:
            raise TechError("an end enclosure can't be smaller than the all-round one")


@dataclass(frozen=True)
class CutRule:
    name: str
    size: int
    spacing: int
    below: dict = field(default_factory=dict)
    above_layer: str = ""
    above: Enclosure = None
    rules: tuple = ()

    def enclosure(self, layer_name):
        if layer_name == self.above_layer:
            return self.above
        try:
            return self.below[layer_name]
        except KeyError:
            raise TechError(f"{self.name} does not connect {layer_name}") from None


METAL_RULES = {
    "li1": MetalRule(170, 170, 56100, ("li.1", "li.3", "li.6")),
    "met1": MetalRule(140, 140, 83000, ("m1.1", "m1.2", "m1.6")),
    "met2": MetalRule(140, 140, 67600, ("m2.1", "m2.2", "m2.6")),
    "met3": MetalRule(300, 300, 240000, ("m3.1", "m3.2", "m3.6")),
    "met4": MetalRule(300, 300, 240000, ("m4.1", "m4.2", "m4.4")),
    "met5": MetalRule(1600, 1600, 4000000, ("m5.1", "m5.2", "m5.4")),
}

# Minimum widths of the layers under licon1
BASE_WIDTH = {
    "poly": 150,  # poly.1a
    "diff": 150,  # difftap.1
    "tap": 150,  # difftap.1
}

# Minimum areas under licon1; only Magic's rules give the tap's (nsd.10b, psd.10b)
BASE_AREA = {
    "tap": 70110,
}

CUT_RULES = {
    "licon1": CutRule(
        "licon1", 170, 170,
        below={
            "poly": Enclosure(50, 80),  # licon.8, licon.8a
            "diff": Enclosure(40, 60),  # licon.5, licon.5c
            "tap": Enclosure(0, 120),  # licon.4, licon.7
        },
        above_layer="li1",
        above=Enclosure(0, 80),  # licon.4, li.5
        rules=("licon.1", "licon.2"),
    ),
    "mcon": CutRule(
        "mcon", 170, 190,
        below={"li1": Enclosure(0, 0)},  # ct.4
        above_layer="met1",
        above=Enclosure(30, 60),  # m1.4, m1.5
        rules=("ct.1", "ct.2"),
    ),
    "via": CutRule(
        "via", 150, 170,
        below={"met1": Enclosure(55, 85)},  # via.4a, via1.5a
        above_layer="met2",
        above=Enclosure(55, 85),  # m2.4, m2.5
        rules=("via.1a", "via.2"),
    ),
    "via2": CutRule(
        "via2", 200, 200,
        below={"met2": Enclosure(40, 85)},  # via2.4, via2.5
        above_layer="met3",
        above=Enclosure(65, 65),  # m3.4
        rules=("via2.1a", "via2.2"),
    ),
    "via3": CutRule(
        "via3", 200, 200,
        below={"met3": Enclosure(60, 90)},  # via3.4, via3.5
        above_layer="met4",
        above=Enclosure(65, 65),  # m4.3
        rules=("via3.1a", "via3.2"),
    ),
    "via4": CutRule(
        "via4", 800, 800,
        below={"met4": Enclosure(190, 190)},  # via4.4
        above_layer="met5",
        above=Enclosure(310, 310),  # m5.3
        rules=("via4.1_a", "via4.2"),
    ),
}

# npc around a poly contact (licon.15), its minimum width (npc.1), and the
# implant around diff or tap (n/psdm.5a, n/psdm.5b) with its minimum area (n/psdm.10a)
NPC_ENCLOSURE = 100
NPC_WIDTH = 270
IMPLANT_ENCLOSURE = 125
IMPLANT_AREA = 265000

# Layer order of a via stack, bottom to top
STACK = ("base", "li1", "met1", "met2", "met3", "met4", "met5")
CUT_ABOVE = {
    "base": "licon1",
    "li1": "mcon",
    "met1": "via",
    "met2": "via2",
    "met3": "via3",
    "met4": "via4",
}


def stack_index(name):
    if name in CONTACTED:
        return 0
    if name in METALS:
        return STACK.index(name)
    raise TechError(f"{name!r} is not a routing layer; use one of {', '.join(CONTACTED + METALS)}")


def metal_rule(name):
    try:
        return METAL_RULES[name]
    except KeyError:
        raise TechError(f"no metal rule for {name!r}; metals are {', '.join(METALS)}") from None
