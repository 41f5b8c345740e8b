"""The one place for kit names: device models, Magic layer names, GDS layers and rule values.

Rule values are in integer nanometres. Each carries the rule's name from the SkyWater SKY130 periphery
rules as the kit's Magic technology file (sky130A.tech) quotes them. The generators use these values,
sometimes with a margin that the generator states; Magic's and KLayout's decks are the judges.
"""

import os
import re
from pathlib import Path

KIT = "sky130A"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
COMBINED = PDK_ROOT / KIT / "libs.tech" / "combined"   # the model library that signoff simulates
SPICE_INIT = PDK_ROOT / KIT / "libs.tech" / "ngspice" / "spinit"   # signoff writes it into each run folder

# Device models (thick-oxide, 5 V gate, 10.5 V drain; used at 3.3 V).
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"       # bottom plate metal3, top plate through mimcc to metal4
# p+ poly precision resistors by drawn width (um); only the widths that a generator has drawn and signed off
RES_HIGH_PO = {1.41: "sky130_fd_pr__res_high_po_1p41"}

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
    "via2": "via2",           # metal2 to metal3 contact
    "m3": "metal3",
    "via3": "via3",           # metal3 to metal4 contact
    "m4": "metal4",
    "mimcap": "mimcap",       # cap_mim_m3_1's dielectric and top plate, over its metal3 bottom plate
    "mimcc": "mimcc",         # top plate to metal4 contact
    "ppres": "ppres",         # p+ poly resistor body (xhrpoly), res_high_po
    "xpc": "xpc",             # p+ poly resistor head: its poly, the licon slots and li in one contact type
}

# GDS layers (layer, datatype) as Magic's sky130A output style writes them; the geometric check reads these.
GDS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),         # resistor bodies and heads too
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
    "via2.1a+2via2.4": 280,  # Magic's via2 area (cut plus its enclosure)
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
MIM_PARAMETERS = COMBINED / "continuous" / "parameters_cap_{corner}.spice"


def _corner_value(text: str, name: str, path: Path) -> float:
    """A parameter written as '{base+corner_factor*delta}', at corner_factor = 1 as the corner files set it."""
    m = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                  text, re.M)
    if not m:
        raise ValueError(f"{path}: cannot read {name} as {{base+corner_factor*delta}}")
    return float(m.group(1)) + float(m.group(2))


def mim_area_model(corner: str = "nom") -> tuple[float, float]:
    """(sw_cap_mim_ca in F/um2, sw_cap_mim_dw in um) of the kit's cap corner nom, low or high, read from
    the kit: each value is written there as '{base+corner_factor*delta}'; the corner's base plus delta
    is taken with corner_factor = 1, as the kit's corner files set it."""
    path = Path(str(MIM_PARAMETERS).format(corner=corner))
    if not path.is_file():
        raise FileNotFoundError(f"the kit's MIM parameters {path} are missing (PDK_ROOT?)")
    text = path.read_text()
    return _corner_value(text, "sw_cap_mim_ca", path), _corner_value(text, "sw_cap_mim_dw", path) * 1e6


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


# The kit's res_high_po (combined library): every width's subcircuit calls one generic
# sky130_fd_pr__res_high_po (continuous/models_resistors.spice) with a head and a body resistor.
class ResHighPo:
    """The generic res_high_po at one res corner and one fet corner, as the kit's model file writes it:

        weff = w + rbody_dw - a max(b - w, 0) + 2 sw_polycd,  rbody_dw = dw0 + sw_polycd * 2e6
        R = rhead_ps sw_poly_head_res / (weff + head_dw) + rs (l + dl) / weff (1 + tc1 dT + tc2 dT^2)

    with dT = temp - tnom. The head has no temperature coefficient in the kit and stands once a device.
    """

    def __init__(self, res_corner: str = "nom", fet_corner: str = "tt", kit: Path | None = None):
        kit = kit or COMBINED
        models = kit / "continuous" / "models_resistors.spice"
        res_params = kit / "continuous" / f"parameters_res_{res_corner}.spice"
        fet_params = kit / "continuous" / f"parameters_fet_{fet_corner}.spice"
        for path in (models, res_params, fet_params):
            if not path.is_file():
                raise FileNotFoundError(f"the kit's resistor model file {path} is missing (PDK_ROOT?)")
        lines = logical_lines(models.read_text(errors="replace"))
        start = next((k for k, ln in enumerate(lines)
                      if re.match(r"\.subckt\s+sky130_fd_pr__res_high_po\s+r0\s+r1\s+b\b", ln, re.I)), None)
        end = next((k for k, ln in enumerate(lines) if start is not None and k > start
                    and re.match(r"\.ends\s+sky130_fd_pr__res_high_po\s*$", ln, re.I)), None)
        if start is None or end is None:
            raise ValueError(f"{models}: no subcircuit sky130_fd_pr__res_high_po r0 r1 b ... .ends")
        body = "\n".join(lines[start + 1:end])
        number = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"

        def read(pattern: str, what: str) -> tuple[float, ...]:
            m = re.search(pattern, body, re.M)
            if not m:
                raise ValueError(f"{models}: cannot read {what} of sky130_fd_pr__res_high_po")
            return tuple(float(g) for g in m.groups())

        self.dw0, self.dw_polycd = read(rf"rbody_dw\s*=\s*\{{\s*{number}\s*\+\s*sw_polycd\s*\*\s*{number}\s*\}}",
                                        "rbody_dw")
        (self.rhead_ps,) = read(rf"rhead_ps\s*=\s*{number}", "rhead_ps")
        self.narrow_a, self.narrow_b = read(
            rf"weff\s*=\s*\{{\s*w\s*\+\s*rbody_dw\s*-\s*{number}\s*\*\s*max\(\s*{number}\s*-\s*w\s*,\s*0\s*\)"
            rf"\s*\+\s*2\s*\*\s*sw_polycd\s*\}}", "weff")
        (self.dl,) = read(rf"leff\s*=\s*\{{\s*l\s*\+\s*{number}\s*\}}", "leff")
        (self.head_dw,) = read(rf"^rhead\s+r0\s+rb\s+rhead_model\s+w\s*=\s*\{{\s*weff\s*\+\s*{number}\s*\}}"
                               rf"\s+l\s*=\s*1\s*$", "the head resistor")
        read(r"^rbody\s+rb\s+r1\s+rbody_model\s+w\s*=\s*\{\s*weff\s*\}\s+l\s*=\s*\{\s*leff\s*\}\s*$",
             "the body resistor")
        head_model = re.search(r"^\.model\s+rhead_model\s+r\s+rsh\s*=\s*\{\s*rhead_ps\s*\*\s*sw_poly_head_res\s*\*.*$",
                               body, re.M)
        if not head_model or re.search(r"\btc[12]\b", head_model.group(0)):
            raise ValueError(f"{models}: rhead_model is not rhead_ps * sw_poly_head_res without a temperature term")
        body_model = re.search(r"^\.model\s+rbody_model\s+r\s+rsh\s*=\s*\{\s*sw_sky130_fd_pr__res_high_po_rs\s*\*"
                               rf".*\btc1\s*=\s*\{{(\w+)\}}\s+tc2\s*=\s*\{{(\w+)\}}\s+tnom\s*=\s*{number}\s*$",
                               body, re.M)
        if not body_model:
            raise ValueError(f"{models}: rbody_model is not sw_sky130_fd_pr__res_high_po_rs with tc1, tc2 and tnom")
        self.tnom = float(body_model.group(3))
        everything = "\n".join(lines)
        coefficients = []
        for name in body_model.group(1, 2):
            m = re.search(rf"^\.param\s+{name}\s*=\s*{number}\s*$", everything, re.M)
            if not m:
                raise ValueError(f"{models}: cannot read {name}")
            coefficients.append(float(m.group(1)))
        self.tc1, self.tc2 = coefficients
        res_text = res_params.read_text(errors="replace")
        self.rs = _corner_value(res_text, "sw_sky130_fd_pr__res_high_po_rs", res_params)
        self.head_factor = _corner_value(res_text, "sw_poly_head_res", res_params)
        self.polycd = _corner_value(fet_params.read_text(errors="replace"), "sw_polycd", fet_params)

    def weff(self, w_um: float) -> float:
        # the kit adds 2 sw_polycd in metres to a width in um; kept as the model file has it
        return (w_um + self.dw0 + self.dw_polycd * self.polycd - self.narrow_a * max(self.narrow_b - w_um, 0)
                + 2 * self.polycd)

    def head_ohms(self, w_um: float) -> float:
        return self.rhead_ps * self.head_factor / (self.weff(w_um) + self.head_dw)

    def body_ohms(self, w_um: float, l_um: float, temp: float = 27.0) -> float:
        dt = temp - self.tnom
        return self.rs * (l_um + self.dl) / self.weff(w_um) * (1 + self.tc1 * dt + self.tc2 * dt * dt)

    def ohms(self, w_um: float, l_um: float, temp: float = 27.0) -> float:
        """One device of width w_um and length l_um (the kit's l, which Magic extracts as drawn + 0.16 um)."""
        return self.head_ohms(w_um) + self.body_ohms(w_um, l_um, temp)
