"""The one place for kit names: device models, Magic layer names, GDS layers and rule values.

Rule values are in integer nanometres. Each carries the rule's name from the SkyWater SKY130 periphery
rules as the kit's Magic technology file (sky130A.tech) quotes them. The generators use these values,
sometimes with a margin that the generator states; Magic's and KLayout's decks are the judges.
"""

import os
from pathlib import Path

KIT = "sky130A"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"

# Device models (thick-oxide, 5 V gate, 10.5 V drain; used at 3.3 V).
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"       # bottom plate metal3, top plate through mimcc to metal4

# Magic layer names of the sky130A technology file that the generators paint.
MAG = {
    "ndiff": "mvndiff",       # thick-oxide n+ diffusion
    "pdiff": "mvpdiff",
    "nfet": "mvnfet",         # thick-oxide nfet gate (poly over mvndiff)
    "pfet": "mvpfet",
    "ndc": "mvndc",           # n+ diffusion contact (licon) with its li
    "pdc": "mvpdc",
    "ptap": "mvpsd",          # p+ tap in substrate
    "ntap": "mvnsd",          # n+ tap in n-well
    "ptapc": "mvpsc",
    "ntapc": "mvnsc",
    "nwell": "nwell",
    "poly": "poly",
    "pc": "pc",               # poly contact
    "li": "locali",
    "mcon": "mcon",           # li to metal1
    "m1": "metal1",
    "via1": "via1",
    "m2": "metal2",
    "m3": "metal3",
    "via3": "via3",           # metal3 to metal4 contact
    "m4": "metal4",
    "mimcap": "mimcap",       # cap_mim_m3_1's dielectric and top plate, over its metal3 bottom plate
    "mimcc": "mimcc",         # top plate to metal4 contact
}

# GDS layers (layer, datatype) as Magic's sky130A output style writes them; the geometric check reads these.
GDS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "m1": (68, 20),
    "m1_label": (68, 5),
    "via1": (68, 44),
    "m2": (69, 20),
    "m2_label": (69, 5),
    "via2": (69, 44),
    "m3": (70, 20),
    "m3_label": (70, 5),
    "via3": (70, 44),         # both the metal3-metal4 via and, inside capm, the top plate's contact
    "m4": (71, 20),
    "m4_label": (71, 5),
    "capm": (89, 44),         # the MIM capacitor's top plate
    "hvi": (75, 20),          # thick-oxide marker, grown by Magic
}

# Rule values, nm.
RULE = {
    "difftap.14": 290,   # MV diffusion width
    "difftap.15a": 300,  # MV diffusion spacing
    "difftap.3": 270,    # MV diffusion to MV tap spacing
    "difftap.1": 150,    # tap width
    "difftap.19": 330,   # n-well overlap of MV n-tap
    "difftap.9": 340,    # n-diffusion spacing to n-well
    "difftap.11": 130,   # p-tap spacing to n-well
    "nwell.1": 840,      # n-well width
    "poly.1a": 150,      # poly width
    "poly.2": 210,       # poly spacing
    "poly.4": 75,        # poly (not gate) spacing to diffusion
    "poly.5": 55,        # poly spacing to tap
    "poly.7": 250,       # diffusion overhang of gate
    "poly.8": 130,       # poly overhang of gate
    "poly.13": 500,      # MV gate length
    "licon.1": 170,      # contact size
    "licon.2": 170,      # contact spacing
    "licon.5a": 40,      # diffusion overlap of contact
    "licon.5c": 60,      # diffusion overlap of contact, one direction
    "licon.7": 120,      # tap overlap of tap contact, one direction
    "licon.8": 50,       # poly overlap of poly contact
    "licon.8a": 80,      # poly overlap of poly contact, one direction
    "licon.11": 55,      # diffusion contact to gate
    "licon.14": 190,     # poly contact to diffusion
    "li.1": 170,         # li width
    "li.3": 170,         # li spacing
    "li.5": 80,          # li overlap of contact, one direction
    "met1.1": 140,       # metal1 width
    "met1.2": 140,       # metal1 spacing
    "met1.4": 30,        # metal1 overlap of mcon
    "met1.5": 60,        # metal1 overlap of mcon, one direction
    "via.1a+2via.4a": 260,  # Magic's via1 area (cut plus its enclosure)
    "met2.1": 140,       # metal2 width
    "met2.2": 140,       # metal2 spacing
    "met3.1": 300,       # metal3 width
    "met3.2": 300,       # metal3 spacing
    "met3.3d": 400,      # metal3 spacing to metal3 wider than 3 um
    "met4.1": 300,       # metal4 width
    "met4.2": 300,       # metal4 spacing
    "met4.5b": 400,      # metal4 spacing to metal4 wider than 3 um
    "via3": 320,         # Magic's via3 area (cut plus its enclosure)
    "capm.1": 1000,      # MIM width
    "capm.2a": 840,      # MIM spacing
    "capm.3": 140,       # metal3 beyond the MIM
    "capm.4": 80,        # MIM beyond its contact (mimcc)
    "capm.5": 80,        # MIM to via3
    "capm.11": 1340,     # MIM to metal3 that is not its bottom plate
}

GRID = 5  # nm, manufacturing grid


# The kit's MIM capacitor model (combined library, continuous/models_capacitors.spice):
# C = sw_cap_mim_ca * (w + dw) * (l + dw), w and l in um, with dw = sw_cap_mim_dw * 1e6. No perimeter term.
MIM_PARAMETERS = PDK_ROOT / KIT / "libs.tech" / "combined" / "continuous" / "parameters_cap_{corner}.spice"


def mim_area_model(corner: str = "nom") -> tuple[float, float]:
    """(sw_cap_mim_ca in F/um2, sw_cap_mim_dw in um) of the kit's cap corner nom, low or high, read from
    the kit: each value is written there as '{base+corner_factor*delta}'; the corner's base plus delta
    is taken with corner_factor = 1, as the kit's corner files set it."""
    import re

    path = Path(str(MIM_PARAMETERS).format(corner=corner))
    if not path.is_file():
        raise FileNotFoundError(f"the kit's MIM parameters {path} are missing (PDK_ROOT?)")
    text = path.read_text()
    out = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        m = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                      text, re.M)
        if not m:
            raise ValueError(f"{path}: cannot read {name} as {{base+corner_factor*delta}}")
        out.append(float(m.group(1)) + float(m.group(2)))
    return out[0], out[1] * 1e6


def logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined and comments dropped, as the kit's model files are read."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out
