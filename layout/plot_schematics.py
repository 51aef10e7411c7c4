# Makes the leaf cell schematic plots doc/schematic_CELL.png
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
XSCHEMRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
WORK = os.path.join(ROOT, "build", "doc")
CELLS = ["rx_core", "bias", "lo_div2", "lo_pulse", "div_gate", "div2", "div_select", "bb_buffer",
         "offset_dac", "strongarm"]
WIDTH = 1000
WIDEST = 1400
SCALE = 0.6   # pixels per schematic unit, so 0.2 size text is about 6 px high
STROKE = 1.4
LIMIT = 300_000


def inline_styles(svg):
    """Move xschem's class styles onto each element, because ImageMagick's own renderer drops them."""
    styles = {name: " ".join(body.split()) for name, body in re.findall(r"\.(l\d+)\{\s*([^}]*)\}", svg)}

    def restyle(match):
        tag = match.group(0)
        found = re.search(r'class="(l\d+)"', tag)
        if not found:
            return tag
        style = styles[found.group(1)]
        extra = re.search(r'style="([^"]*)"', tag)
        if extra:
            style += " " + extra.group(1)
        tag = re.sub(r'\s*style="[^"]*"', "", tag)
        return tag.replace(found.group(0), f'style="{style}"')

    svg = re.sub(r"<(path|circle|rect)[^>]*>", restyle, svg)
    svg = re.sub(r"<style.*?</style>", "", svg, flags=re.S)
    return svg.replace("<text ", '<text font-family="DejaVu Sans" ')


def thicken(svg, width):
    """Draw each open line as a filled outline, because ImageMagick's own renderer strokes every line 1 px wide."""
    half = width / 2

    def outline(match):
        style, path = match.group(1), match.group(2)
        if "z" in path.lower() or "A" in path:
            return match.group(0)
        points = [(float(x), float(y)) for x, y in re.findall(r"(-?[0-9.]+)[ ,](-?[0-9.]+)", path)]
        color = re.search(r"stroke: (#[0-9a-fA-F]+)", style)
        if len(points) < 2 or not color:
            return match.group(0)
        shapes = []
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            length = math.hypot(x2 - x1, y2 - y1) or 1
            dx, dy = (x2 - x1) / length * half, (y2 - y1) / length * half
            corners = [(x1 - dx + dy, y1 - dy - dx), (x2 + dx + dy, y2 + dy - dx),
                       (x2 + dx - dy, y2 + dy + dx), (x1 - dx - dy, y1 - dy + dx)]
            shapes.append("M" + "L".join(f"{x:.2f} {y:.2f}" for x, y in corners) + "z")
        return f'<path style="fill: {color.group(1)}; stroke: none;" d="{" ".join(shapes)}"/>'

    return re.sub(r'<path style="([^"]*)" d="([^"]*)"/>', outline, svg)


def drop_expressions(svg):
    """Leave out the values that the kit's resistor and MIM symbols show as unevaluated expressions."""
    svg = re.sub(r"<text[^>]*>R=expr_eng\([^<]*</text>", "", svg)
    return re.sub(r"<text[^>]*>C=\{[^<]*</text>", "", svg)


def extent(path):
    """Box around every wire, symbol and text of a schematic, since xschem's own fit leaves out texts."""
    xs, ys = [], []
    with open(path) as handle:
        for line in handle:
            if line.startswith("N "):
                x1, y1, x2, y2 = (float(v) for v in line.split()[1:5])
                xs += [x1, x2]
                ys += [y1, y2]
            elif line.startswith("C "):
                x, y = (float(v) for v in line.split("}", 1)[1].split()[:2])
                xs += [x - 130, x + 130]
                ys += [y - 60, y + 60]
        handle.seek(0)
        for found in re.finditer(r"^T \{(.*?)\} (\S+) (\S+) (\S+) (\S+) (\S+)", handle.read(), re.S | re.M):
            lines = found.group(1).split("\n")
            x, y, flip, size = float(found.group(2)), float(found.group(3)), int(found.group(5)), float(found.group(6))
            width = max(len(line) for line in lines) * 32 * size
            xs += [x - width, x] if flip else [x, x + width]
            ys += [y, y + len(lines) * 65 * size]
    margin = 40
    return int(min(xs) - margin), int(min(ys) - margin), int(max(xs) + margin), int(max(ys) + margin)


def plot(cell, png):
    """Draw one schematic as an SVG with xschem and turn it into a PNG."""
    os.makedirs(WORK, exist_ok=True)
    raw = os.path.join(WORK, f"{cell}_xschem.svg")
    fixed = os.path.join(WORK, f"{cell}.svg")
    sch = os.path.join(ROOT, "cells", f"{cell}.sch")
    x1, y1, x2, y2 = extent(sch)
    width = min(WIDEST, max(WIDTH, round(SCALE * (x2 - x1), -2)))
    if os.path.exists(raw):
        os.remove(raw)
    subprocess.run(["xschem", "--rcfile", XSCHEMRC, "-x", "-q", "--tcl", "set dark_colorscheme 0",
                    "--command", f"xschem print svg {raw} {x2 - x1} {y2 - y1} {x1} {y1} {x2} {y2}", sch],
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    if not os.path.exists(raw):
        raise RuntimeError(f"xschem drew no {raw}")
    with open(raw) as handle:
        svg = drop_expressions(thicken(inline_styles(handle.read()), STROKE * (x2 - x1) / width))
    with open(fixed, "w") as handle:
        handle.write(svg)
    # Rasterize at twice the final width, then shrink, so thin text stays legible
    density = round(2 * 96 * width / (x2 - x1))
    subprocess.run(["convert", "-density", str(density), fixed, "-trim", "-resize", f"{width}x",
                    "-strip", "-depth", "8", "-colors", "32", png], check=True)


def main():
    cells = sys.argv[1:] or CELLS
    failed = 0
    for cell in cells:
        png = os.path.join(ROOT, "doc", f"schematic_{cell}.png")
        print(f"plotting cells/{cell}.sch")
        plot(cell, png)
        size = os.path.getsize(png)
        print(f"wrote {png}, {size} bytes")
        if size > LIMIT:
            print(f"{png} is over {LIMIT} bytes")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
