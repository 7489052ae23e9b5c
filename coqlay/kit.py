"""sky130A facts used by the generators.

Lengths are integer nanometres. Rule names follow the kit's design rule manual.
"""

from dataclasses import dataclass

from .geometry import GRID

NAME = "sky130A"


class KitError(ValueError):
    """A parameter breaks a rule of the kit or of the generator."""

    def __init__(self, parameter, rule):
        super().__init__(f"{parameter}: {rule}")
        self.parameter = parameter
        self.rule = rule


RULES = {
    "diff/tap.1": 150,     # diffusion width
    "diff/tap.3": 270,     # diffusion spacing
    "diff/tap.8": 180,     # n-well enclosure of p+ diffusion
    "diff/tap.10": 180,    # n-well enclosure of n+ tap
    "diff/tap.14": 290,    # MV diffusion width
    "diff/tap.15a": 300,   # MV diffusion spacing
    "diff/tap.17": 330,    # n-well enclosure of MV p+ diffusion
    "diff/tap.19": 330,    # n-well enclosure of MV n+ tap
    "poly.1a": 150,        # poly width
    "poly.2": 210,         # poly spacing
    "poly.4": 75,          # poly to diffusion
    "poly.7": 250,         # diffusion beyond gate
    "poly.8": 130,         # poly endcap beyond diffusion
    "licon.1": 170,        # contact size
    "licon.2": 170,        # contact spacing
    "licon.5a": 40,        # diffusion enclosure of contact
    "licon.5c": 60,        # diffusion enclosure of contact, one direction
    "licon.7": 120,        # tap enclosure of contact, one direction
    "licon.8": 50,         # poly enclosure of contact
    "licon.8a": 80,        # poly enclosure of contact, one direction
    "licon.11": 55,        # diffusion contact to gate
    "licon.14": 190,       # poly contact to diffusion
    "li.1": 170,           # local interconnect width
    "li.3": 170,           # local interconnect spacing
    "li.5": 80,            # local interconnect enclosure of contact, one direction
    "li.6": 56100,         # local interconnect area, nm^2
    "mcon.1": 170,
    "mcon.2": 190,
    "met1.1": 140,
    "met1.2": 140,
    "met1.4": 30,
    "met1.5": 60,
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,
    "via.5a": 85,
    "met2.1": 140,
    "met2.2": 140,
    "met2.4": 55,
    "met2.5": 85,
    "via2.1a": 200,        # via2 cut
    "via2.4": 40,          # met2 enclosure of via2
    "via2.4a": 85,         # met2 enclosure of via2, one direction
    "met3.1": 300,
    "met3.2": 300,
    "met3.3d": 400,        # spacing of met3 wider than 3 um
    "met3.4": 65,          # met3 enclosure of via2
    "via3.1": 200,         # via3 cut
    "via3.4": 60,          # met3 enclosure of via3
    "via3.5": 90,          # met3 enclosure of via3, one direction
    "met4.1": 300,
    "met4.2": 300,
    "met4.3": 65,          # met4 enclosure of via3
    "met4.5b": 400,        # spacing of met4 wider than 3 um
    "capm.1": 1000,        # MIM top plate width
    "capm.2a": 840,        # MIM top plate spacing
    "capm.2b": 1200,       # spacing of bottom plates, each met3 under a top plate grown by capm.3
    "capm.3": 140,         # met3 enclosure of the top plate
    "capm.4": 140,         # top plate enclosure of a via3 cut
    "capm.5": 140,         # top plate to a via3 cut
    "capm.8": 140,         # top plate to a via2 cut
    # Magic's deck (capm.11) asks 1.34 um from a top plate to met3 of another bottom plate, the KLayout deck 0.5 um
    "capm.11": 1340,
    # threshold implants, which Magic paints 180 nm around each lvt or hvt gate; its deck checks them gate to gate
    "lvtn.1a": 380,        # LVTN width
    "lvtn.2": 380,         # LVTN spacing
    "lvtn.3a": 360,        # lvt gate to a gate of another threshold
    "lvtn.3b": 415,        # the same, across source and drain
    "lvtn.9": 740,         # lvt gate to hvt gate
    "hvtp.4": 360,         # hvt gate to a gate of another threshold
    "nwell.1": 840,
    "nwell.2a": 1270,
    # Magic grows each tap contact in steps to 14.915 um, 17 x 0.84 + 0.635 for p+ and 11 x 1.27 + 0.945 for
    # n+, so the reach is less than the manual's 15 um and starts at the contact, not at the tap's edge
    "lu.2": 14915,         # n diffusion to a p+ tap contact
    "lu.3": 14915,         # p diffusion to an n+ tap contact
}


# Magic's via2, via3 and MIM contact types as drawn: the cut and the enclosure that Magic adds around it
VIA2 = RULES["via2.1a"] + 2 * RULES["via2.4"]
VIA3 = RULES["via3.1"] + 2 * RULES["via3.4"]
MIM_CONTACT_INSET = RULES["capm.4"] - RULES["via3.4"]

# cap_mim_m3_1: the model is ca (w + dw)(l + dw); its ca and dw are sw_cap_mim_ca and sw_cap_mim_dw of the
# continuous models' parameters_cap_{nom,high,low}.spice, read by coqlay.measure.mimcap
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_PARAMETERS = "libs.tech/combined/continuous/parameters_cap_{corner}.spice"
MIM_CA_NOMINAL = 2.0       # fF/um^2, sw_cap_mim_ca at the nominal corner, for drawn capacitance


@dataclass(frozen=True)
class Flavour:
    name: str
    model: str
    polarity: str          # "n" or "p"
    thick: bool            # thick gate oxide (g5v0d10v5 and the native device)
    vt: str                # threshold implant of a thin-oxide device: "", "lvt" or "hvt"
    fet: str               # Magic transistor type
    diff: str              # Magic diffusion and contact types
    diffc: str
    tap: str
    tapc: str
    l_min: int
    l_max: int
    w_min: int
    w_max: int

    @property
    def well(self):
        return "nwell" if self.polarity == "p" else None

    @property
    def diff_space(self):
        return RULES["diff/tap.15a"] if self.thick else RULES["diff/tap.3"]

    @property
    def diff_width(self):
        return RULES["diff/tap.14"] if self.thick else RULES["diff/tap.1"]

    @property
    def well_enclosure(self):
        # the same figure for p+ diffusion and n+ tap in each oxide
        return RULES["diff/tap.17"] if self.thick else RULES["diff/tap.8"]


# L and W minima are the first model bins in the kit's continuous models. The last L bin ends a little past the
# longest device (20.2 um for 20 um), and the W bins reach 1010 um (101 um for nfet_03v3_nvt), while a finger is
# drawn up to 100 um.
FLAVOURS = {
    "n5": Flavour("n5", "sky130_fd_pr__nfet_g5v0d10v5", "n", True, "", "mvnfet", "mvndiff", "mvndc",
                  "mvpsubdiff", "mvpsc", 500, 20000, 420, 100000),
    "p5": Flavour("p5", "sky130_fd_pr__pfet_g5v0d10v5", "p", True, "", "mvpfet", "mvpdiff", "mvpdc",
                  "mvnsubdiff", "mvnsc", 500, 20000, 420, 100000),
    "nnat": Flavour("nnat", "sky130_fd_pr__nfet_03v3_nvt", "n", True, "", "nnfet", "mvndiff", "mvndc",
                    "mvpsubdiff", "mvpsc", 500, 900, 420, 100000),
    "n18": Flavour("n18", "sky130_fd_pr__nfet_01v8", "n", False, "", "nfet", "ndiff", "ndc",
                   "psubdiff", "psc", 150, 20000, 420, 100000),
    "p18": Flavour("p18", "sky130_fd_pr__pfet_01v8", "p", False, "", "pfet", "pdiff", "pdc",
                   "nsubdiff", "nsc", 150, 20000, 420, 100000),
    "n18lvt": Flavour("n18lvt", "sky130_fd_pr__nfet_01v8_lvt", "n", False, "lvt", "nfetlvt", "ndiff", "ndc",
                      "psubdiff", "psc", 150, 20000, 420, 100000),
    "p18lvt": Flavour("p18lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", False, "lvt", "pfetlvt", "pdiff", "pdc",
                      "nsubdiff", "nsc", 350, 20000, 420, 100000),
    "p18hvt": Flavour("p18hvt", "sky130_fd_pr__pfet_01v8_hvt", "p", False, "hvt", "pfethvt", "pdiff", "pdc",
                      "nsubdiff", "nsc", 150, 20000, 420, 100000),
}


# threshold matching constants in V um, sw_mm_vth0_* of the kit's models_global.spice. The models shift
# delvto by A / sqrt(w l mult) with w and l in um, except that nfet_01v8 multiplies the shift by
# (0.992 + 0.064/l)(0.965 + 0.245/w)(0.999 + 0.056/(w l)), and nfet_03v3_nvt takes 1.37 times nfet_01v8_nat's
# 6.0 mV um times (0.974 + 0.26/w). So n18 and nnat hold only for large devices, and a minimum n18 finger
# (0.42/0.15) spreads 4.15 times as much, a 1 um wide nnat finger 1.23 times.
AVT = {"n5": 8.2e-3, "p5": 12.0e-3, "nnat": 1.37 * 6.0e-3, "n18": 3.356e-3, "p18": 5.856e-3,
       "n18lvt": 5.456e-3, "p18lvt": 10.89e-3, "p18hvt": 5.5e-3}


def vt_clearance(a, b):
    """Least spacing in nm between gates of flavours a and b across source and drain, 0 where no rule applies."""
    vts = {fl.vt for fl in (flavour(a), flavour(b))}
    if len(vts) == 1:
        return 0
    if vts == {"lvt", "hvt"}:
        return RULES["lvtn.9"]
    return RULES["lvtn.3b"] if "lvt" in vts else RULES["hvtp.4"]

MODELS = "libs.tech/combined/sky130.lib.spice"


def flavour(name):
    try:
        return FLAVOURS[name]
    except (KeyError, TypeError):
        known = ", ".join(FLAVOURS)
        raise KitError("flavour", f"'{name}' is not a flavour of {NAME} (known: {known})") from None


def um(value, parameter="length"):
    """A length in um, as given by a caller, to integer nm on the grid."""
    try:
        nm = round(float(value) * 1000)
    except (TypeError, ValueError):
        raise KitError(parameter, f"{value!r} is not a length in um") from None
    if nm % GRID:
        raise KitError(parameter, f"{value} um is off the {GRID} nm grid")
    return nm

# GDS layer and datatype as Magic writes them (the cifoutput section of the kit's Magic tech file)
GDS_LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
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
    "capm": (89, 44),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
}

# text and pin label layers Magic writes for each routing layer
GDS_LABELS = {
    "li1": ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
}
