"""A small SVG writer for the datasheets' waveform plots (stacked traces over a
common time axis) -- matplotlib is not a dependency of the project."""
from __future__ import annotations

import math
from pathlib import Path

COLORS = ["#1f4e9c", "#b03a2e", "#1e8449", "#7d3c98", "#b9770e", "#117a65", "#5d6d7e", "#922b21"]


def _esc(s: str) -> str:
    return s.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


def _nice_step(span: float, n: int = 8) -> float:
    """1, 2 or 5 x 10^k, the smallest giving at most n ticks over span."""
    raw = span / n
    mag = 10 ** math.floor(math.log10(raw))
    return next(m * mag for m in (1, 2, 5, 10) if m * mag >= raw)


def traces_svg(path: Path, t: list[float], traces: list[tuple[str, list[float]]], vmax: float,
               title: str = "", t_unit: float = 1e-9, t_label: str = "ns", marks: list[float] = ()) -> Path:
    """traces: (label, values in V) over times t (s); each on its own strip from 0 to vmax.
    marks: times (s) drawn as light vertical lines (e.g. CLK edges)."""
    W, left, right, strip, gap, top = 900, 110, 20, 56, 10, 34
    H = top + len(traces) * (strip + gap) + 40
    t0, t1 = t[0], t[-1]
    px = lambda x: left + (x - t0) / (t1 - t0) * (W - left - right)
    o = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}" viewBox="0 0 {W} {H}" '
         'font-family="DejaVu Sans, Helvetica, Arial, sans-serif" font-size="12">',
         f'<rect width="{W}" height="{H}" fill="white"/>',
         f'<text x="{left}" y="20" font-size="14" font-weight="bold">{_esc(title)}</text>']
    for m in marks:
        if t0 <= m <= t1:
            o.append(f'<line x1="{px(m):.1f}" y1="{top - 4}" x2="{px(m):.1f}" y2="{H - 36}" stroke="#dddddd"/>')
    for k, (label, v) in enumerate(traces):
        y0 = top + k * (strip + gap) + strip
        py = lambda val: y0 - max(-0.1, min(1.1, val / vmax)) * strip
        c = COLORS[k % len(COLORS)]
        o.append(f'<line x1="{left}" y1="{y0}" x2="{W - right}" y2="{y0}" stroke="#999999" stroke-width="0.5"/>')
        o.append(f'<line x1="{left}" y1="{y0 - strip}" x2="{W - right}" y2="{y0 - strip}" stroke="#eeeeee" '
                 'stroke-width="0.5"/>')
        o.append(f'<text x="{left - 8}" y="{y0 - strip / 2 + 4}" text-anchor="end" fill="{c}">{_esc(label)}</text>')
        o.append(f'<text x="{left - 8}" y="{y0}" text-anchor="end" font-size="9" fill="#777">0</text>')
        o.append(f'<text x="{left - 8}" y="{y0 - strip + 8}" text-anchor="end" font-size="9" fill="#777">{vmax:g} V</text>')
        d = " L ".join(f"{px(x):.1f} {py(y):.1f}" for x, y in zip(t, v))
        o.append(f'<path fill="none" stroke="{c}" stroke-width="1.4" d="M {d}"/>')
    ya = H - 34
    o.append(f'<line x1="{left}" y1="{ya}" x2="{W - right}" y2="{ya}" stroke="black"/>')
    span = (t1 - t0) / t_unit
    step = _nice_step(span)
    x = 0.0
    while x <= span + 1e-9:
        xx = px(t0 + x * t_unit)
        o.append(f'<line x1="{xx:.1f}" y1="{ya}" x2="{xx:.1f}" y2="{ya + 4}" stroke="black"/>')
        o.append(f'<text x="{xx:.1f}" y="{ya + 16}" text-anchor="middle">{x:g}</text>')
        x += step
    o.append(f'<text x="{W - right}" y="{ya + 30}" text-anchor="end">time ({t_label})</text>')
    o.append("</svg>")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(o) + "\n")
    return Path(path)
