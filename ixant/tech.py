"""sky130A layers and the design-rule values the generators use.

Layer numbers are the kit's GDS map (libs.tech/klayout/tech/sky130A.lyp and the
Magic tech file's cifoutput).  Rule values are the kit's: each entry is named
after the rule in the SkyWater rule set as printed by the kit's checkers
(Magic libs.tech/magic/sky130A.tech, KLayout libs.tech/klayout/drc/sky130A_mr.drc),
with the value and the checker text it comes from.  Generators read rules only
through :func:`rule`.
"""
from __future__ import annotations

from dataclasses import dataclass

from .geom import um


@dataclass(frozen=True)
class Layer:
    name: str          # kit layer name
    gds: int
    drawing: int
    pin: int | None = None     # pin purpose (xx/16)
    label: int | None = None   # label purpose (xx/5)


LAYERS = {l.name: l for l in [
    Layer("nwell", 64, 20, 16, 5),
    Layer("pwell", 64, 44, None, 59),     # VNB label text goes on 64/59 as in the kit
    Layer("pwell_pin", 122, 16),
    Layer("diff", 65, 20),
    Layer("tap", 65, 44),
    Layer("poly", 66, 20, 16, 5),
    Layer("licon1", 66, 44),
    Layer("npc", 95, 20),
    Layer("nsdm", 93, 44),
    Layer("psdm", 94, 20),
    Layer("hvtp", 78, 44),
    Layer("li1", 67, 20, 16, 5),
    Layer("mcon", 67, 44),
    Layer("met1", 68, 20, 16, 5),
    Layer("via", 68, 44),
    Layer("met2", 69, 20, 16, 5),
    # the routing layers above met2 and their vias: used by blocks (block/flow), not by cells
    Layer("via2", 69, 44),
    Layer("met3", 70, 20, 16, 5),
    Layer("via3", 70, 44),
    Layer("met4", 71, 20, 16, 5),
    Layer("via4", 71, 44),
    Layer("met5", 72, 20, 16, 5),
    Layer("areaid.standardc", 81, 4),
    Layer("prBoundary", 235, 4),
]}

# The LEF routing-layer name of each kit layer that can carry a pin or OBS.
LEF_NAME = {"li1": "li1", "met1": "met1", "met2": "met2", "nwell": "nwell", "pwell": "pwell"}


@dataclass(frozen=True)
class Rule:
    name: str
    value: float      # microns (or um^2 for areas)
    text: str         # what the rule says, as the kit's checker words it


_RULES = [
    # diffusion / tap
    Rule("difftap.1", 0.15, "min diff/tap width"),
    Rule("difftap.2", 0.42, "min transistor width (diff width at a gate)"),
    Rule("difftap.3", 0.27, "min diff/tap spacing"),
    Rule("difftap.8", 0.18, "nwell enclosure of p-diffusion"),
    Rule("difftap.9", 0.34, "n-diffusion spacing to nwell"),
    Rule("difftap.10", 0.18, "nwell enclosure of n-tap"),
    Rule("difftap.11", 0.13, "p-tap spacing to nwell"),
    Rule("nsd.10b", 0.07011, "min n-tap area (um^2)"),
    Rule("psd.10b", 0.07011, "min p-tap area (um^2)"),
    # nwell
    Rule("nwell.1", 0.84, "min nwell width"),
    Rule("nwell.2a", 1.27, "min nwell spacing"),
    # poly
    Rule("poly.1a", 0.15, "min poly width (min gate length of nfet_01v8/pfet_01v8)"),
    Rule("poly.2", 0.21, "min poly spacing"),
    Rule("poly.4", 0.075, "poly (non-gate) spacing to diffusion"),
    Rule("poly.7", 0.25, "diffusion overhang of a gate"),
    Rule("poly.8", 0.13, "poly endcap past diffusion"),
    # licon
    Rule("licon.1", 0.17, "licon size (square)"),
    Rule("licon.2", 0.17, "licon spacing"),
    Rule("licon.5a", 0.04, "diffusion enclosure of licon"),
    Rule("licon.5c", 0.06, "diffusion enclosure of licon in one direction"),
    Rule("licon.7", 0.12, "tap enclosure of licon in one direction"),
    Rule("licon.8", 0.05, "poly enclosure of poly licon"),
    Rule("licon.8a", 0.08, "poly enclosure of poly licon in one direction"),
    Rule("licon.11", 0.055, "diffusion licon spacing to gate"),
    Rule("licon.14", 0.19, "poly licon spacing to diffusion"),
    Rule("licon.9", 0.235, "poly licon spacing to p-diffusion (licon.9 + psdm.5a, Magic sky130A.tech)"),
    Rule("licon.15", 0.10, "npc enclosure of poly licon"),
    Rule("licon.4", 0.09, "diffusion licon spacing to npc"),
    # npc / implants / vt
    Rule("npc.1", 0.27, "min npc width"),
    Rule("npc.2", 0.27, "min npc spacing"),
    Rule("nsd.1", 0.38, "min nsdm width"),
    Rule("nsd.2", 0.38, "min nsdm spacing"),
    Rule("nsd.5a", 0.125, "nsdm enclosure of n-diffusion/n-tap"),
    Rule("psd.1", 0.38, "min psdm width"),
    Rule("psd.5a", 0.125, "psdm enclosure of p-diffusion/p-tap"),
    Rule("hvtp.1", 0.38, "min hvtp width"),
    Rule("hvtp.2", 0.38, "min hvtp spacing"),
    Rule("hvtp.4", 0.18, "hvtp spacing to a non-hvt pfet gate; Magic checks it gate to gate "
                         "as 0.36 = 2 x hvtp.4 (sky130A.tech: pfethvt to pfet spacing 360)"),
    # li1
    Rule("li.1", 0.17, "min li1 width"),
    Rule("li.3", 0.17, "min li1 spacing"),
    Rule("li.5", 0.08, "li1 enclosure of licon on two opposite (adjacent-edge) sides"),
    Rule("li.6", 0.0561, "min li1 area (um^2)"),
    # mcon
    Rule("ct.1", 0.17, "mcon size (square)"),
    Rule("ct.2", 0.19, "mcon spacing"),
    Rule("ct.4", 0.0, "li1 enclosure of mcon"),
    # met1
    Rule("m1.1", 0.14, "min met1 width"),
    Rule("m1.2", 0.14, "min met1 spacing"),
    Rule("m1.4", 0.03, "met1 enclosure of mcon"),
    Rule("m1.5", 0.06, "met1 enclosure of mcon on two opposite (adjacent-edge) sides"),
    Rule("m1.6", 0.083, "min met1 area (um^2)"),
    # Latch-up, as Magic drc(full) implements it (see README: tap spacing)
    Rule("LU.2", 15.0, "n-diffusion distance to a contacted p-tap (Magic drc(full))"),
    Rule("LU.3", 15.0, "p-diffusion distance to a contacted n-tap (Magic drc(full))"),
]
RULES = {r.name: r for r in _RULES}


def rule(name: str) -> int:
    """A length rule in DBU (5 nm)."""
    try:
        r = RULES[name]
    except KeyError:
        raise KeyError(f"no rule {name!r} in the sky130A rule table") from None
    return um(r.value)


def rule_area(name: str) -> float:
    """An area rule in um^2."""
    return RULES[name].value


# Devices (model names as the kit's netgen setup and Magic extraction name them)
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
