"""Layers of a GDS by the kit's names."""

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


class RuleError(RuntimeError):
    """The input can't be read."""


def progress(script, text):
    print(f"{script}: {text}", file=sys.stderr, flush=True)


def default_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map can't be found")
    return Path(root) / KIT_LAYERS


def read_map(path):
    """{name: (layer, datatype)} from a KLayout layer properties file, for example Activ.drawing."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layer map at {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"{path}: {error}") from None
    layers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, _, datatype = source.partition("@")[0].strip().partition("/")
        try:
            layers[name.strip()] = (int(layer), int(datatype))
        except ValueError:
            raise RuleError(f"{path}: layer {name} has the source {source}") from None
    if not layers:
        raise RuleError(f"{path} names no layer")
    return layers


def load(gds, layer_map, names, top=None):
    """The layout's database unit in um and one flat, merged Region for each name."""
    gds = Path(gds)
    if not gds.is_file():
        raise RuleError(f"no layout at {gds}")
    missing = [name for name in names if name not in layer_map]
    if missing:
        raise RuleError(f"the layer map has no {', '.join(missing)}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RuleError(f"{gds}: {error}") from None
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{gds} has no cell {top}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise RuleError(f"{gds} has {len(tops)} top cells, so name one")
        cell = layout.cell(tops[0])
    regions = {}
    for name in names:
        index = layout.find_layer(*layer_map[name])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return layout.dbu, cell.name, regions


def command_line(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--layers", help="KLayout layer properties file of the kit (default: the kit's own)")
    parser.add_argument("--top", help="top cell, if the layout has more than one")
    return parser.parse_args()


def read_layout(script, arguments, names):
    """load() for a script's command line, or None after reporting why the layout can't be read."""
    try:
        layer_map = read_map(arguments.layers or default_map())
        progress(script, f"reading {arguments.gds}")
        return load(arguments.gds, layer_map, names, arguments.top)
    except RuleError as error:
        progress(script, f"error: {error}")
        return None
