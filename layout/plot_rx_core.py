# Makes the rx_core layout and schematic plots
import os
import re
import subprocess
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech")
GDS = os.path.join(ROOT, "build", "layout", "rx_core.gds")
WORK = os.path.join(ROOT, "build", "doc")
LAYOUT_PNG = os.path.join(ROOT, "doc", "rx_core_layout.png")
SCHEMATIC_PNG = os.path.join(ROOT, "doc", "rx_core_schematic.png")
LIMIT = 300_000


def plot_layout():
    print(f"plotting {GDS}")
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(KIT, "klayout", "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    width = 1100
    view.save_image(LAYOUT_PNG, width, int(width * box.height() / box.width()) + 20)


def inline_styles(svg):
    """Move xschem's class styles onto each element, because ImageMagick's own renderer drops them."""
    styles = {name: " ".join(body.split()) for name, body in re.findall(r"\.(l\d+)\{\s*([^}]*)\}", svg)}

    def restyle(match):
        tag = match.group(0)
        found = re.search(r'class="(l\d+)"', tag)
        if not found:
            return tag
        style = styles[found.group(1)].replace("0.403948", "1.2")
        extra = re.search(r'style="([^"]*)"', tag)
        if extra:
            style += " " + extra.group(1)
        tag = re.sub(r'\s*style="[^"]*"', "", tag)
        return tag.replace(found.group(0), f'style="{style}"')

    svg = re.sub(r"<(path|circle|rect)[^>]*>", restyle, svg)
    svg = re.sub(r"<style.*?</style>", "", svg, flags=re.S)
    return svg.replace("<text ", '<text font-family="DejaVu Sans" ')


def plot_schematic():
    print("plotting cells/rx_core.sch")
    os.makedirs(WORK, exist_ok=True)
    raw = os.path.join(WORK, "rx_core_xschem.svg")
    fixed = os.path.join(WORK, "rx_core.svg")
    subprocess.run(["xschem", "--rcfile", os.path.join(KIT, "xschem", "xschemrc"), "-x", "-q",
                    "--tcl", "set dark_colorscheme 0", "--svg", "--plotfile", raw,
                    os.path.join(ROOT, "cells", "rx_core.sch")],
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    with open(raw) as handle:
        svg = inline_styles(handle.read())
    with open(fixed, "w") as handle:
        handle.write(svg)
    subprocess.run(["convert", "-density", "200", fixed, "-trim", "-resize", "1800x", "-strip",
                    "-colors", "32", SCHEMATIC_PNG], check=True)


def main():
    plot_layout()
    plot_schematic()
    for path in (LAYOUT_PNG, SCHEMATIC_PNG):
        size = os.path.getsize(path)
        print(f"wrote {path}, {size} bytes")
        if size > LIMIT:
            print(f"{path} is over {LIMIT} bytes")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
