import re
from pathlib import Path

from measure.common import MeasureError

CELL = re.compile(r"^\* (\w+)(?:, extracted by [^\n]*)?\n\.subckt (\w+)\b", re.M | re.I)
EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.M)
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)", re.M | re.I)


def folder_of(spec, bench, where):
    """Run folder of one value, named as signoff names it after the point."""
    return Path(spec) / bench / re.sub(r"[^\w.+-]", "_", where)


def cells_of(path):
    """(cells, extracted cells) of the netlist that signoff gave one run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not text.startswith("* The cells of bench "):
        raise MeasureError(f"{path}: not a netlist written by signoff")
    cells = [name for name, subckt in CELL.findall(text) if name.lower() == subckt.lower()]
    extracted = list(dict.fromkeys(EXTRACTED.findall(text)))
    if set(extracted) - set(cells):
        raise MeasureError(f"{path}: extracted cells {', '.join(sorted(set(extracted) - set(cells)))} without a netlist")
    return cells, extracted


def describe(netlist, folder, deck=None, root="."):
    """Where one figure comes from: 'model', 'extracted layout', 'schematic, X extracted' or 'schematic'.

    netlist is the values.csv column, folder the run folder and deck the bench's deck, read only
    when signoff gave the run no cell of the library.
    """
    folder = Path(folder)
    cells, extracted = cells_of(folder / "cells.spice")
    plain = [cell for cell in cells if cell not in extracted]
    if netlist == "layout" and plain:
        raise MeasureError(f"{folder}: values.csv says layout, but {', '.join(plain)} ran as schematic")
    if netlist == "schematic" and not plain:
        raise MeasureError(f"{folder}: values.csv says schematic, but every cell ran extracted")
    if netlist not in ("layout", "schematic", "configured"):
        raise MeasureError(f"{folder}: unknown netlist {netlist!r} in values.csv")

    if plain and extracted:
        transistors = f"schematic, {', '.join(extracted)} extracted"
    elif extracted:
        transistors = "extracted layout"
    elif plain:
        transistors = "schematic"
    else:
        transistors = own_netlist(deck, root, folder)
    if (folder / "model.json").exists():
        return "model" if transistors is None else f"model, against {transistors}"
    if transistors is None:
        raise MeasureError(f"{folder}: no cell, deck or model says what was simulated")
    return transistors


def own_netlist(deck, root, folder):
    """'schematic' for a deck that includes the project's subcircuits itself, else None."""
    if deck is None:
        return None
    path = Path(root) / deck
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    included = [name for name in INCLUDE.findall(text) if name.startswith("ip/")]
    return "schematic" if included else None
