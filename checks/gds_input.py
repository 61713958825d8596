# ==============================================================================
# gds_input.py             Layer table and flat top cell for the rule scripts
# ==============================================================================

import os
import re
import sys
from xml.etree import ElementTree

import klayout.db as db


def fail(tool, message):
    sys.exit(f"{tool}: {message}")


# Layer table from a stream map or a layer-properties file
def read_layers(tool, path):
    if not os.path.isfile(path):
        fail(tool, f"{path}: no such layer map")
    layers = {}
    with open(path, errors="replace") as stream:
        text = stream.read()
    if text.lstrip().startswith("<"):
        for entry in ElementTree.fromstring(text).iter("properties"):
            match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (entry.findtext("source") or "").strip())
            if match:
                layers.setdefault((entry.findtext("name") or "").strip(), (int(match[1]), int(match[2])))
    else:
        for line in text.splitlines():
            fields = line.split()
            if len(fields) == 4 and not line.startswith("#") and "NET" in fields[1].split(","):
                layers.setdefault(fields[0] + ".drawing", (int(fields[2]), int(fields[3])))
    return layers


# The only top cell of a GDS
def read_top(tool, gds_path):
    if not os.path.isfile(gds_path):
        fail(tool, f"{gds_path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        fail(tool, f"{gds_path}: not a readable GDS ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(tool, f"{gds_path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


# The only top cell of a GDS, flattened
def flat_top(tool, gds_path):
    layout, top = read_top(tool, gds_path)
    top.flatten(True)
    return layout, top
