"""Minimal LEF reader for our own checks: macros with SIZE, CLASS, pins (direction,
use, antenna, port rects per layer) and OBS rects."""
from __future__ import annotations

import re
from pathlib import Path


def read_lef(path: str | Path) -> dict:
    macros: dict = {}
    cur = pin = None
    layer = None
    in_obs = False
    for raw in Path(path).read_text().splitlines():
        t = raw.strip().rstrip(";").split()
        if not t:
            continue
        k = t[0]
        if k == "MACRO":
            cur = macros[t[1]] = {"pins": {}, "obs": []}
        elif cur is None:
            continue
        elif k == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif k == "CLASS" and pin is None:
            cur["class"] = " ".join(t[1:])
        elif k == "SITE":
            cur["site"] = t[1]
        elif k == "PIN":
            pin = cur["pins"][t[1]] = {"rects": [], "attrs": {}}
        elif k == "OBS":
            in_obs = True
        elif k == "LAYER":
            layer = t[1]
        elif k == "RECT":
            r = (layer, *map(float, t[1:5]))
            (cur["obs"] if in_obs else pin["rects"]).append(r)
        elif k in ("DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin is not None:
            pin["attrs"][k] = t[1]
        elif k == "END" and len(t) > 1:
            if pin is not None and t[1] in cur["pins"]:
                pin = None
            elif t[1] in macros:
                cur = None
        elif k == "END" and in_obs:
            in_obs = False
    return macros
