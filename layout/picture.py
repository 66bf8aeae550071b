# Schematic and layout pictures

import argparse
import os
import struct
import subprocess
import sys
import zlib
from pathlib import Path

LIMIT_BYTES = 300_000
LONG_SIDE = 1600
MARGIN = 0.03
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# xschem leaves free texts out of its drawing box when it runs without X, so the
# area of the picture adds each text's box. A text of scale 1 is 52 units high, and
# a character is taken as 0.6 of that wide, a little more than DejaVu Sans needs.
SCHEMATIC_TCL = r"""
lassign [xschem get bbox] x1 y1 x2 y2

# add the free texts
set file [open [xschem get schname]]
set records [read $file]
close $file
foreach {- text x y rot flip xscale yscale} [regexp -all -inline -lineanchor \
    {^T \{((?:[^\\{}]|\\.)*)\} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) } $records] {
  set lines [split $text \n]
  set longest 0
  foreach line $lines {set longest [expr {max($longest, [string length $line])}]}
  set width [expr {0.6 * 52 * $xscale * $longest}]
  set height [expr {1.3 * 52 * $yscale * [llength $lines]}]
  if {$rot == 0 && $flip == 0} {
    set box [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
  } else {
    set reach [expr {max($width, $height)}]
    set box [list [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]]
  }
  lassign $box tx1 ty1 tx2 ty2
  set x1 [expr {min($x1, $tx1)}]
  set y1 [expr {min($y1, $ty1)}]
  set x2 [expr {max($x2, $tx2)}]
  set y2 [expr {max($y2, $ty2)}]
}

# keep a margin and scale the long side
set margin [expr {$picture_margin * max($x2 - $x1, $y2 - $y1)}]
set x1 [expr {$x1 - $margin}]
set y1 [expr {$y1 - $margin}]
set x2 [expr {$x2 + $margin}]
set y2 [expr {$y2 + $margin}]
set scale [expr {double($picture_long_side) / max($x2 - $x1, $y2 - $y1)}]
set width [expr {round($scale * ($x2 - $x1))}]
set height [expr {round($scale * ($y2 - $y1))}]
xschem print svg $picture_svg $width $height $x1 $y1 $x2 $y2
puts "picture: $width x $height"
"""


class PictureError(Exception):
    pass


def kit_layer_properties():
    kit = os.environ.get("PDK_ROOT", "")
    path = Path(kit) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    return path if kit and path.is_file() else None


def run(command, name, environment=None):
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise PictureError(f"{name}: {command[0]} is not installed") from error
    if result.returncode != 0:
        raise PictureError(f"{name}: {command[0]} exited {result.returncode}\n"
                           f"{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def shrink(png, limit=LIMIT_BYTES):
    # quantise to 256 colours only when the full-colour file is too large
    png = Path(png)
    if png.stat().st_size <= limit:
        return
    smaller = png.with_name(png.stem + ".quantised.png")
    try:
        run(["magick", str(png), "-strip", "-define", "png:exclude-chunks=date,time",
             "-colors", "256", f"PNG8:{smaller}"], png)
        print(f"{png}: {png.stat().st_size} bytes, quantised to {smaller.stat().st_size}")
        smaller.replace(png)
    finally:
        smaller.unlink(missing_ok=True)


def render_schematic(schematic, png, rcfile, library, svg, long_side=LONG_SIDE):
    schematic, png, svg = Path(schematic), Path(png), Path(svg)
    if not schematic.is_file():
        raise PictureError(f"{schematic}: no such schematic")

    # write the SVG with xschem, headless and in its light colours
    svg.parent.mkdir(parents=True, exist_ok=True)
    svg.unlink(missing_ok=True)
    environment = dict(os.environ, XSCHEM_USER_LIBRARY_PATH=str(Path(library).resolve()))
    settings = (f"set dark_colorscheme 0; set picture_svg {{{svg.resolve()}}}; "
                f"set picture_long_side {long_side}; set picture_margin {MARGIN}")
    log = run(["xschem", "--rcfile", str(rcfile), "-x", "-q", "-r", "--tcl", settings,
               "--command", SCHEMATIC_TCL, str(schematic)], schematic, environment)
    missing = [line for line in log.splitlines() if "Symbol not found" in line]
    if missing:
        raise PictureError(f"{schematic}: xschem found no symbol\n" + "\n".join(missing))
    if not svg.is_file() or svg.stat().st_size == 0:
        raise PictureError(f"{schematic}: xschem wrote no SVG\n{log}")

    # convert it to PNG on white
    png.parent.mkdir(parents=True, exist_ok=True)
    run(["rsvg-convert", "--background-color", "white", "-o", str(png), str(svg)], svg)
    shrink(png)
    width, height, size = check_picture(png)
    print(f"{png}: {schematic}, {width} x {height} px, {size} bytes")


def render_layout(gds, png, layer_properties=None, long_side=LONG_SIDE):
    if not Path(gds).is_file():
        raise PictureError(f"{gds}: no such GDS")
    try:
        import klayout.lay as lay
    except ImportError as error:
        raise PictureError(f"{gds}: this Python has no klayout module, use PYTHON_EXE") from error

    # load the layout with every level of hierarchy shown
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds}: KLayout cannot read it ({error})") from error
    layout = view.cellview(index).layout()
    top_cells = layout.top_cells()
    if len(top_cells) != 1:
        raise PictureError(f"{gds}: {len(top_cells)} top cells, one is expected")
    top = top_cells[0]
    bounds = top.dbbox()
    if bounds.empty():
        raise PictureError(f"{gds}: cell {top.name} is empty")
    view.max_hier()

    # take the kit's colours and show every layer
    if layer_properties:
        view.load_layer_props(str(layer_properties), True)
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        properties.visible = True
        view.set_layer_properties(layer, properties)
        layer.next()

    # frame the cell bounds
    frame = lay.Marker(view)
    frame.set_box(bounds)
    frame.color = 0xffffff
    frame.frame_color = 0xffffff
    frame.dither_pattern = 1
    frame.line_width = 2

    # size the picture to the cell and a margin around it
    margin = MARGIN * max(bounds.width(), bounds.height())
    target = bounds.enlarged(margin, margin)
    scale = long_side / max(target.width(), target.height())
    width = round(scale * target.width())
    height = round(scale * target.height())
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, target, False)
    shrink(png)
    width, height, size = check_picture(png)
    print(f"{png}: {top.name}, {bounds.width():.2f} x {bounds.height():.2f} um, "
          f"{width} x {height} px, {size} bytes")


def png_size(data, name):
    if not data.startswith(PNG_SIGNATURE):
        raise PictureError(f"{name}: not a PNG file")

    # walk the chunks and check each one's CRC
    position = len(PNG_SIGNATURE)
    types = []
    image_data = b""
    width = height = 0
    while position < len(data):
        if position + 8 > len(data):
            raise PictureError(f"{name}: truncated chunk header")
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        crc = data[position + 8 + length:position + 12 + length]
        if len(body) != length or len(crc) != 4:
            raise PictureError(f"{name}: truncated {kind.decode('latin-1')} chunk")
        if zlib.crc32(kind + body) != struct.unpack(">I", crc)[0]:
            raise PictureError(f"{name}: bad CRC in {kind.decode('latin-1')} chunk")
        if kind == b"IHDR":
            width, height = struct.unpack(">II", body[:8])
        if kind == b"IDAT":
            image_data += body
        types.append(kind)
        position += 12 + length

    # check the chunk order and the image data
    if not types or types[0] != b"IHDR" or types[-1] != b"IEND":
        raise PictureError(f"{name}: chunks do not run from IHDR to IEND")
    if width == 0 or height == 0:
        raise PictureError(f"{name}: empty image")
    try:
        zlib.decompress(image_data)
    except zlib.error as error:
        raise PictureError(f"{name}: image data does not decompress ({error})") from error
    return width, height


def check_picture(path, limit=LIMIT_BYTES):
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"{path}: no such picture")
    data = path.read_bytes()
    width, height = png_size(data, path)
    if len(data) > limit:
        raise PictureError(f"{path}: {len(data)} bytes, more than {limit}")
    return width, height, len(data)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render and check schematic and layout pictures.")
    commands = parser.add_subparsers(dest="command", required=True)
    schematic = commands.add_parser("schematic", help="render an xschem schematic to PNG")
    schematic.add_argument("schematic")
    schematic.add_argument("png")
    schematic.add_argument("--rcfile", required=True, help="xschemrc of the project")
    schematic.add_argument("--library", required=True, help="folder of the project's cells")
    schematic.add_argument("--svg", required=True, help="where xschem writes the SVG")
    layout = commands.add_parser("layout", help="render a GDS to PNG")
    layout.add_argument("gds")
    layout.add_argument("png")
    layout.add_argument("--layer-properties", help="KLayout .lyp file, by default the kit's")
    check = commands.add_parser("check", help="check PNG files and their size")
    check.add_argument("png", nargs="+")
    check.add_argument("--limit", type=int, default=LIMIT_BYTES, help="largest size in bytes")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "schematic":
            render_schematic(arguments.schematic, arguments.png, arguments.rcfile,
                             arguments.library, arguments.svg)
            return 0
        if arguments.command == "layout":
            properties = arguments.layer_properties or kit_layer_properties()
            if properties is None:
                raise PictureError("no layer properties, set PDK_ROOT or give --layer-properties")
            render_layout(arguments.gds, arguments.png, properties)
            return 0
    except PictureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # check every file before failing, so that one run names them all
    failed = 0
    for png in arguments.png:
        try:
            width, height, size = check_picture(png, arguments.limit)
            print(f"{png}: {width} x {height} px, {size} bytes")
        except PictureError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    if failed:
        print(f"{failed} of {len(arguments.png)} pictures failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
