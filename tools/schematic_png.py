#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# schematic_png.py    Picture of a schematic for the documents
# ------------------------------------------------------------------------------------------

"""Run: python3 tools/schematic_png.py CELL.sch PNG [WIDTH_PX]"""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

import cairosvg
from PIL import Image

RCFILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/xschem/xschemrc")
MARGIN = 0.02
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

NUMBER = r"-?\d+(?:\.\d+)?(?:e-?\d+)?"


def draw(schematic, svg):
    """xschem's own SVG of the sheet, on a white background."""
    home = pathlib.Path.home() / ".xschem"
    home.mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-q", "-x", "--rcfile", RCFILE,
               "--tcl", "set dark_colorscheme 0; set undo_type memory",
               "--svg", "--plotfile", str(svg), str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not svg.exists() or svg.stat().st_size == 0:
        raise SystemExit(f"xschem wrote no SVG for {schematic}:\n{result.stderr}")
    return svg.read_text()


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise SystemExit(f"cannot read the value {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def engineering(value, unit):
    for suffix, scale in (("M", 1e6), ("k", 1e3), ("", 1.0), ("p", 1e-12), ("f", 1e-15)):
        if value >= scale:
            return f"{unit}={value / scale:.3g}{suffix}"
    return f"{unit}={value:.3g}"


def values(schematic):
    """Resistance of each rppd and capacitance of each cap_cmim, in the order of the sheet."""
    text = schematic.read_text()
    found = {"rppd": [], "cap_cmim": []}
    for symbol, attributes in re.findall(r"^C \{sg13g2_pr/(rppd|cap_cmim)\.sym\} [^{]*\{([^}]*)\}", text, re.M):
        field = dict(re.findall(r"(\w+)=(\S+)", attributes))
        width, length, copies = number(field["w"]), number(field["l"]), number(field.get("m", "1"))
        if symbol == "rppd":
            bends = number(field.get("b", "0"))
            ohms = (70.0e-6 / width + 260.0 * ((bends + 1) * length + (1.081 * (width + 6.0e-9) + 0.18e-6) * bends)
                    / (width + 6.0e-9)) / copies
            found[symbol].append(engineering(ohms, "R"))
        else:
            farads = copies * (width * length * 1.5e-3 + 2 * (width + length) * 40e-12)
            found[symbol].append(engineering(farads, "C"))
    return found


def evaluate(svg, schematic):
    """The kit's rppd and cap_cmim symbols print their value formulas unevaluated, a line of
    some hundred characters across the sheet; the picture shows the value instead."""
    found = values(schematic)
    for symbol, pattern in (("rppd", r">R=expr_eng\([^<]*<"), ("cap_cmim", r">C=\{[^<]*<")):
        texts = iter(found[symbol])
        svg, count = re.subn(pattern, lambda match: f">{next(texts)}<", svg)
        if count != len(found[symbol]):
            raise SystemExit(f"{count} value texts for {len(found[symbol])} {symbol} instances")
    return svg


def extent(svg):
    """Box around every wire, shape and text; text widths are estimated from the font size."""
    xs, ys = [], []
    for path in re.findall(r'<path [^>]*d="([^"]*)"', svg):
        for x, y in re.findall(rf"[ML]\s*({NUMBER})\s+({NUMBER})", path):
            xs.append(float(x))
            ys.append(float(y))
    for x, y in re.findall(rf'<circle [^>]*cx="({NUMBER})" cy="({NUMBER})"', svg):
        xs.append(float(x))
        ys.append(float(y))
    for size, x, y, words in re.findall(
            rf'<text [^>]*font-size="({NUMBER})" transform="translate\(({NUMBER}), ({NUMBER})\)[^"]*" >([^<]*)<',
            svg):
        size, x, y = float(size), float(x), float(y)
        xs += [x, x + 0.62 * size * len(words)]
        ys += [y - size, y + 0.3 * size]
    if not xs:
        raise SystemExit("the SVG holds no drawing")
    return min(xs), min(ys), max(xs), max(ys)


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    schematic, png = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 2400
    with tempfile.TemporaryDirectory() as folder:
        svg = draw(schematic.resolve(), pathlib.Path(folder) / "sheet.svg")
    svg = evaluate(svg, schematic)

    # Crop to the drawing
    left, top, right, bottom = extent(svg)
    pad = MARGIN * max(right - left, bottom - top)
    left, top, right, bottom = left - pad, top - pad, right + pad, bottom + pad
    view = f'viewBox="{left:.2f} {top:.2f} {right - left:.2f} {bottom - top:.2f}"'
    svg, count = re.subn(r'<svg ([^>]*)width="\d+" height="\d+"',
                         rf'<svg \1width="{right - left:.2f}" height="{bottom - top:.2f}" {view}', svg, count=1)
    if count != 1:
        raise SystemExit("unexpected SVG header from xschem")
    svg = re.sub(r'<rect class="l0" x="0" y="0" width="\d+" height="\d+"/>',
                 f'<rect class="l0" x="{left:.2f}" y="{top:.2f}" width="{right - left:.2f}" '
                 f'height="{bottom - top:.2f}"/>', svg, count=1)

    # A palette of few colours keeps the picture small; the sheet has about twenty
    cairosvg.svg2png(bytestring=svg.encode(), write_to=str(png), output_width=width)
    Image.open(png).convert("RGB").quantize(colors=64).save(png, optimize=True)
    print(f"{png}: {width} px wide, {png.stat().st_size / 1000:.0f} kB")


if __name__ == "__main__":
    main()
