"""Check of device-less cells (tap, fill), which netgen cannot compare
("no elements ... Not checked"): read Magic's .ext and verify that it has no
devices, that every supply port exists, and which supplies are shorted."""
from __future__ import annotations

import re
from pathlib import Path


def ext_nets(ext_file: Path) -> tuple[set[str], list[set[str]], int]:
    """(port names, groups of names Magic made equivalent, device count)."""
    text = Path(ext_file).read_text()
    ports = set(re.findall(r'^port "([^"]+)"', text, re.M))
    devices = len(re.findall(r"^(fet|device) ", text, re.M))
    groups: list[set[str]] = []
    for a, b in re.findall(r'^equiv "([^"]+)" "([^"]+)"', text, re.M):
        hit = [g for g in groups if a in g or b in g]
        merged = {a, b}.union(*hit) if hit else {a, b}
        groups = [g for g in groups if g not in hit] + [merged]
    return ports, groups, devices
