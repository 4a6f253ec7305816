#!/usr/bin/env python3
# ============================================================================
# cover.py : kit cells nearest each side, for the abutment runs
# ============================================================================

import argparse
import os
import sys
import tomllib
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT = "ihp-sg13g2"
CELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
ROW_CELL = "sg13g2_fill_1"
SITE = "CoreSite"

LAYERS = ["Activ", "GatPoly", "Cont", "Metal1"]
SPACING = {"Activ": "Act_b", "GatPoly": "Gat_b", "Cont": "Cnt_b", "Metal1": "M1_b"}
RULES = "tech/sg13g2_rules.toml"
BOUNDARY = "prBoundary.boundary"
SIDES = ["left", "right"]
BAND_UM = 0.1
FIRST = 9

REPOSITORY = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

# Wide enough to cross any cell, so a rail band cuts shapes across the row.
ACROSS = 10**9


class CoverError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------------

def read_layers(path):
    """Layer name (such as Metal1.drawing) to (layer, datatype)."""
    if not os.path.isfile(path):
        raise CoverError(f"{path}: layer properties not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise CoverError(f"{path}: not readable XML: {error}")

    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name is None or source is None:
            continue
        try:
            layer, datatype = (int(part) for part in source.strip().split("/"))
        except ValueError:
            raise CoverError(f"{path}: {name.strip()} has source {source.strip()}, not layer/datatype")
        layers[name.strip()] = (layer, datatype)

    wanted = [f"{name}.drawing" for name in LAYERS] + [BOUNDARY]
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise CoverError(f"{path}: no layer {', '.join(missing)}")
    return {name: layers[name] for name in wanted}


def read_site_height(path):
    """Height of the core site in um, from SITE CoreSite ... SIZE W BY H."""
    if not os.path.isfile(path):
        raise CoverError(f"{path}: cell LEF not found")
    with open(path, encoding="utf-8", errors="replace") as handle:
        words = handle.read().replace(";", " ; ").split()

    for index in range(len(words) - 1):
        if words[index] != "SITE" or words[index + 1] != SITE:
            continue
        block = words[index:]
        block = block[:block.index("END")] if "END" in block else block
        size = block[block.index("SIZE"):] if "SIZE" in block else []
        if len(size) >= 4 and size[2] == "BY":
            try:
                return float(size[3])
            except ValueError:
                pass
        break
    raise CoverError(f"{path}: no SIZE of SITE {SITE}")


def read_toml(path, what):
    if not os.path.isfile(path):
        raise CoverError(f"{path}: {what} not found")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CoverError(f"{path}: not readable TOML: {error}")


def read_spacings(path):
    """Each layer's spacing in um, from the project's rule table."""
    table = read_toml(path, "rule table")
    spacings = {}
    for layer, key in SPACING.items():
        value = table.get(key, {}).get("value")
        if not isinstance(value, (int, float)) or value <= 0:
            raise CoverError(f"{path}: no positive value of {key}")
        spacings[layer] = value
    return spacings


def read_library(path):
    if not os.path.isfile(path):
        raise CoverError(f"{path}: GDS not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CoverError(f"{path}: not a readable GDS: {str(error)[:300]}")
    if layout.cells() == 0:
        raise CoverError(f"{path}: holds no cells")
    return layout


# ----------------------------------------------------------------------------
# Cell geometry
# ----------------------------------------------------------------------------

class Cell:
    """One kit cell's layers, moved so that its boundary starts at the origin."""

    def __init__(self, layout, cell, layers):
        self.name = cell.name
        boundary = db.Region(cell.begin_shapes_rec(layout.layer(*layers[BOUNDARY])))
        boundary.merge()
        if boundary.count() != 1 or not boundary.is_box():
            raise CoverError(f"{self.name}: needs exactly one boundary rectangle on {BOUNDARY}")
        box = boundary.bbox()
        self.width = box.width()
        self.height = box.height()

        # shapes as drawn, and merged
        shift = db.Trans(-box.left, -box.bottom)
        self.drawn = {}
        self.regions = {}
        for name in LAYERS:
            drawn = db.Region(cell.begin_shapes_rec(layout.layer(*layers[f"{name}.drawing"])))
            self.drawn[name] = [polygon.transformed(shift) for polygon in drawn.each()]
            self.regions[name] = drawn.merged().transformed(shift)


def rail_cuts(row):
    """Per layer, the y spans of the row cell's rails and taps, across the row.

    A rail band is the y span of a full-width Metal1 shape of the row cell;
    on each layer the row cell's shapes that lie inside a rail band are the
    rails and their taps, and every cell leaves that y span out. Shapes are
    taken as drawn, because the filler's tie Activ touches the Activ above it
    and the two merge."""
    rails = [
        (box.bottom, box.top)
        for box in (polygon.bbox() for polygon in row.drawn["Metal1"])
        if box.left <= 0 and box.right >= row.width
    ]
    if not rails:
        raise CoverError(f"{row.name}: no full-width Metal1 rail")

    cuts = {}
    for name in LAYERS:
        spans = set()
        for polygon in row.drawn[name]:
            box = polygon.bbox()
            if any(bottom <= box.bottom and box.top <= top for bottom, top in rails):
                spans.add((box.bottom, box.top))
        cut = db.Region()
        for bottom, top in sorted(spans):
            cut.insert(db.Box(-ACROSS, bottom, ACROSS, top))
        cuts[name] = cut
    return cuts


def approaches(cell, cuts, band):
    """{(side, layer, band index): distance to the side} in database units."""
    found = {}
    for name in LAYERS:
        region = cell.regions[name] - cuts[name]
        if region.is_empty():
            continue
        box = region.bbox()
        for index in range(box.bottom // band, -(-box.top // band)):
            clipped = region & db.Region(db.Box(-ACROSS, index * band, ACROSS, (index + 1) * band))
            if clipped.is_empty():
                continue
            reach = clipped.bbox()
            found[("left", name, index)] = reach.left
            found[("right", name, index)] = cell.width - reach.right
    return found


# ----------------------------------------------------------------------------
# Minima and the greedy cover
# ----------------------------------------------------------------------------

def minima(reaches):
    """{key: (least distance, sorted cell names)} over every cell's approaches."""
    least = {}
    for cell, found in reaches.items():
        for key, distance in found.items():
            best = least.get(key)
            if best is None or distance < best[0]:
                least[key] = (distance, [cell])
            elif distance == best[0]:
                best[1].append(cell)
    return {key: (distance, sorted(cells)) for key, (distance, cells) in least.items()}


def greedy(least):
    """Cells in the order picked, each with the minima it adds; ties go to the first name."""
    attains = {}
    for key, (_, cells) in least.items():
        for cell in cells:
            attains.setdefault(cell, set()).add(key)

    open_keys = set(least)
    chosen = []
    while open_keys:
        cell = min(attains, key=lambda name: (-len(attains[name] & open_keys), name))
        added = attains[cell] & open_keys
        chosen.append((cell, len(added)))
        open_keys -= added
    return chosen


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def key_order(key):
    side, layer, index = key
    return (SIDES.index(side), LAYERS.index(layer), index)


def um(value, dbu):
    return f"{value * dbu:.3f}"


def report(args, cells, others, row, least, chosen, spacings, dbu, band):
    total = len(least)
    first = [cell for cell, _ in chosen[:args.first]]
    reached = sum(added for _, added in chosen[:args.first])
    unreached = sorted(
        (key for key, (_, names) in least.items() if not set(names) & set(first)), key=key_order
    )
    sides = {side: sum(1 for key in least if key[0] == side) for side in SIDES}

    def under(key):
        return least[key][0] * dbu < spacings[key[1]] - 1e-9

    spacing_text = ", ".join(f"{layer} {spacings[layer]:.2f} um ({SPACING[layer]})" for layer in LAYERS)
    if others:
        left_out = f"{len(others)} cells of other heights were left out ({', '.join(others)})."
    else:
        left_out = "No cell of another height was found."

    lines = [
        "# Abutment cover of the kit's cells",
        "",
        f"This file is generated by flow/abut/cover.py (make abut-cover) and is not edited. "
        f"It was read from {args.shown_gds}, with layers from {args.shown_lyp}, the "
        f"{SITE} height from {args.shown_lef} and the spacings from {args.shown_rules}.",
        "",
        "## 1 Definitions",
        "",
        f"Every cell of the GDS whose boundary ({BOUNDARY}) is as high as {SITE} "
        f"({um(row.height, dbu)} um) is a kit cell, including fillers, decaps, the antenna "
        f"cell, the tie cells and sg13g2_sighold. {len(cells)} kit cells were read, so "
        f"{2 * len(cells)} sides. {left_out}",
        "",
        f"The layers are {', '.join(LAYERS[:-1])} and {LAYERS[-1]} (drawing). The rails and "
        f"their taps are left out on each layer: a rail band is the y span of a full-width "
        f"Metal1 shape of {row.name}, and on each layer every y span of a {row.name} shape "
        f"inside a rail band, as drawn and not merged, is removed across the whole cell before "
        f"anything is measured. Shapes that join a rail keep the part outside the removed span.",
        "",
        f"A cell's approach to a side, for one layer and one band of y (band k holds "
        f"k x {BAND_UM:.1f} um up to (k + 1) x {BAND_UM:.1f} um), is the distance from the cell's "
        f"boundary on that side to the nearest edge of the layer's shapes that overlap the band "
        f"with area. Sides are the kit cell's own, unflipped. Because a kit cell may stand "
        f"flipped in x beside a bedge cell, both of its sides face either side of ours, so "
        f"each side of the kit's has minima of its own.",
        "",
        f"A minimum is the least approach over every kit cell for one side, layer and band. "
        f"There are {total} minima ({sides['left']} on the left, {sides['right']} on the "
        f"right). A cell attains a minimum when its approach equals it exactly. The cover "
        f"takes, at each step, the cell that attains the most minima not yet attained, and "
        f"the first name in byte order among cells that attain as many.",
        "",
        f"An approach at or beyond the layer's spacing cannot break that layer's spacing "
        f"beside any bedge cell. The spacings are {spacing_text}. Such minima are counted "
        f"like the others, and {sum(1 for key in least if under(key))} of the {total} minima "
        f"come nearer than their layer's spacing.",
        "",
        "## 2 Chosen cells",
        "",
        f"The cover needs {len(chosen)} kit cells, which are listed in the order picked.",
        "",
        "| Step | Cell | Minima added | Minima attained by the first cells |",
        "|---:|---|---:|---:|",
    ]
    running = 0
    for step, (cell, added) in enumerate(chosen, 1):
        running += added
        lines.append(f"| {step} | {cell} | {added} | {running} of {total} |")

    lines += [
        "",
        "## 3 Configuration",
        "",
        f"The first {len(first)} cells attain {reached} of the {total} minima. The central "
        f"configuration names them with the following line.",
        "",
        "```toml",
        "abuts = [" + ", ".join(f'"{cell}"' for cell in first) + "]",
        "```",
        "",
        f"## 4 Minima not attained by the first {len(first)}",
        "",
    ]
    if unreached:
        near = sum(1 for key in unreached if under(key))
        lines += [
            f"The following {len(unreached)} minima wait for the release run, which names "
            f"every kit cell, and {near} of them come nearer than their layer's spacing.",
            "",
            "| Side | Layer | y (um) | Approach (um) | Under spacing | Kit cells |",
            "|---|---|---|---:|---|---|",
        ]
        for key in unreached:
            side, layer, index = key
            distance, names = least[key]
            span = f"{um(index * band, dbu)} to {um((index + 1) * band, dbu)}"
            mark = "yes" if under(key) else "no"
            lines.append(f"| {side} | {layer} | {span} | {um(distance, dbu)} | {mark} | {', '.join(names)} |")
    else:
        lines.append("Every minimum is attained by the first cells.")
    return "\n".join(lines) + "\n"


def minima_table(least, dbu, band):
    rows = ["side\tlayer\tband\ty0_um\tapproach_um\tcells"]
    for key in sorted(least, key=key_order):
        side, layer, index = key
        distance, names = least[key]
        rows.append(f"{side}\t{layer}\t{index}\t{um(index * band, dbu)}\t{um(distance, dbu)}\t{','.join(names)}")
    return "\n".join(rows) + "\n"


# ----------------------------------------------------------------------------
# Configuration check
# ----------------------------------------------------------------------------

def check_config(path, first):
    config = read_toml(path, "configuration")
    named = config.get("library", {}).get("abuts")
    if named is None:
        raise CoverError(f"{path}: names no library.abuts; the cover's first cells are {first}")
    if list(named) != first:
        raise CoverError(f"{path}: library.abuts is {list(named)}, the cover's first cells are {first}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CoverError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    return os.path.join(root, KIT, relative), f"$PDK_ROOT/{KIT}/{relative}"


def cover(args):
    if args.rules is None:
        args.rules, args.shown_rules = os.path.join(REPOSITORY, RULES), RULES
    else:
        args.shown_rules = args.rules
    for option, relative in (("gds", CELL_GDS), ("lyp", LAYER_PROPERTIES), ("lef", CELL_LEF)):
        given = getattr(args, option)
        if given is None:
            path, shown = kit_path(relative)
        else:
            path, shown = given, given
        setattr(args, option, path)
        setattr(args, f"shown_{option}", shown)
    if args.first < 1:
        raise CoverError(f"--first {args.first} names no cell")

    spacings = read_spacings(args.rules)
    layers = read_layers(args.lyp)
    site_height = read_site_height(args.lef)
    layout = read_library(args.gds)
    dbu = layout.dbu
    band = round(BAND_UM / dbu)
    height = round(site_height / dbu)

    cells = {}
    others = []
    for cell in layout.each_cell():
        if not cell.is_top():
            continue
        read = Cell(layout, cell, layers)
        if read.height == height:
            cells[read.name] = read
        else:
            others.append(read.name)
    others.sort()
    if args.row_cell not in cells:
        raise CoverError(f"{args.gds}: no row cell {args.row_cell} of {SITE} height")

    row = cells[args.row_cell]
    cuts = rail_cuts(row)
    reaches = {name: approaches(cell, cuts, band) for name, cell in sorted(cells.items())}
    least = minima(reaches)
    if not least:
        raise CoverError(f"{args.gds}: no shape of {', '.join(LAYERS)} outside the rails")
    chosen = greedy(least)

    text = report(args, cells, others, row, least, chosen, spacings, dbu, band)
    for path, body in ((args.report, text), (args.minima, minima_table(least, dbu, band))):
        if path:
            os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
            with open(path, "w", encoding="utf-8") as handle:
                handle.write(body)

    first = [cell for cell, _ in chosen[:args.first]]
    reached = sum(added for _, added in chosen[:args.first])
    print(f"cover: {len(cells)} kit cells, {len(least)} minima, {len(chosen)} cells cover them; "
          f"the first {len(first)} attain {reached}")
    print("cover: order " + " ".join(cell for cell, _ in chosen))
    if args.config:
        check_config(args.config, first)
        print(f"cover: {args.config} names the first {len(first)}")


def main():
    parser = argparse.ArgumentParser(description="Kit cells that come nearest each side, picked greedily.")
    parser.add_argument("--gds", help="cell GDS (default: the kit's)")
    parser.add_argument("--lyp", help="layer properties (default: the kit's)")
    parser.add_argument("--lef", help=f"LEF holding SITE {SITE} (default: the kit's cell LEF)")
    parser.add_argument("--rules", help=f"rule table of the spacings (default: {RULES})")
    parser.add_argument("--row-cell", default=ROW_CELL, help="cell whose rails and taps are left out")
    parser.add_argument("--first", type=int, default=FIRST, help="cells named in one CI run")
    parser.add_argument("--report", help="Markdown report to write")
    parser.add_argument("--minima", help="table of every minimum to write")
    parser.add_argument("--config", help="signoff configuration whose library.abuts must be the first cells")
    args = parser.parse_args()
    try:
        cover(args)
    except CoverError as error:
        print(f"cover: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
