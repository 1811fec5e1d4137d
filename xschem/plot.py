#!/usr/bin/env python3
import os
import re
import subprocess
import sys

FOLDER = os.path.dirname(os.path.abspath(__file__))
FONT = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"
WIDTH, HEIGHT = 2600, 1800


def inline_classes(svg):
    styles = dict(re.findall(r"\.(l\d+)\{([^}]*)\}", svg))
    if not styles:
        raise ValueError("no layer styles in the svg")

    def attributes(match):
        name = match.group(1)
        if name not in styles:
            raise ValueError(f"layer {name} has no style")
        pairs = [item.split(":", 1) for item in styles[name].split(";") if item.strip()]
        return " ".join(f'{key.strip()}="{value.strip()}"' for key, value in pairs)

    return re.sub(r'class="(l\d+)"', attributes, svg)


def main(argv):
    if len(argv) != 2:
        print("usage: plot.py CELL.sch OUT.png", file=sys.stderr)
        return 2
    schematic, png = argv
    cell = os.path.splitext(os.path.basename(schematic))[0]
    os.makedirs("build/schematics", exist_ok=True)
    svg = os.path.join("build/schematics", cell + ".svg")
    if os.path.exists(svg):
        os.remove(svg)

    # light colours, whole drawing, written without an X display
    subprocess.run(["xschem", "-n", "-x", "-q", "--rcfile", os.path.join(FOLDER, "xschemrc"),
                    "--tcl", "set dark_colorscheme 0",
                    "--command", f"xschem zoom_full; xschem print svg {svg} {WIDTH} {HEIGHT}; xschem exit closewindow",
                    schematic], check=True, stdout=subprocess.DEVNULL)
    if not os.path.exists(svg) or os.path.getsize(svg) == 0:
        print(f"xschem wrote no svg for {schematic}", file=sys.stderr)
        return 1
    if not os.path.exists(FONT):
        print(f"font {FONT} is missing", file=sys.stderr)
        return 1

    # ImageMagick's own SVG reader stops with 'vector graphics nested too deeply' on
    # xschem's class-styled elements, so each element gets its layer's style as attributes.
    flat = svg[:-4] + "_flat.svg"
    with open(svg) as handle:
        text = inline_classes(handle.read())
    with open(flat, "w") as handle:
        handle.write(text)

    subprocess.run(["magick", "-font", FONT, "-background", "white", flat, "-flatten", "-trim", "+repage",
                    "-bordercolor", "white", "-border", "20", "-colors", "64", "PNG8:" + png], check=True)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
