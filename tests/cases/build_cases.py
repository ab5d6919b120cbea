"""Bad inputs for the build tests."""

import shutil
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
FAMILY = ROOT / "cells" / "xor2"

# Size files, each with the words its refusal must contain
GOOD = {"wn_nor": "0.64", "wp_nor": "1.12", "wn_out": "0.54", "wp_out": "1.24", "nf_out": "1"}


def sizes_text(table="[sizes]\n", **changes):
    """A size file with the committed symbols, some values replaced and None dropping a symbol."""
    values = {**GOOD, **changes}
    return table + "".join(f"{symbol} = {value}\n" for symbol, value in values.items() if value is not None)


SIZE_CASES = {
    "missing_symbol": (sizes_text(wp_out=None), "size symbol wp_out is missing"),
    "unknown_symbol": (sizes_text(wx="0.5"), "unknown size symbols wx"),
    "text_value": (sizes_text(wp_out='"wide"'), "wp_out = 'wide' is not a positive number"),
    "boolean_value": (sizes_text(wn_nor="true"), "wn_nor = True is not a positive number"),
    "zero_value": (sizes_text(wn_out="0"), "wn_out = 0 is not a positive number"),
    "negative_value": (sizes_text(wp_nor="-1.00"), "wp_nor = -1.0 is not a positive number"),
    "nan_value": (sizes_text(wn_nor="nan"), "wn_nor = nan is not a positive number"),
    "infinite_value": (sizes_text(wp_out="inf"), "wp_out = inf is not a positive number"),
    "no_table": (sizes_text(table=""), "has no [sizes] table"),
    "bad_syntax": (sizes_text(wn_nor="= 0.64"), "cannot be read as TOML"),
    "bad_encoding": (sizes_text().replace("wn_out", "# \xff\xfe\nwn_out").encode("latin-1"), "cannot be read as TOML"),
    "missing_file": (False, "size file is missing"),
    "zero_fingers": (sizes_text(nf_out="0"), "finger count nf_out = 0 is below 1"),
    "negative_fingers": (sizes_text(nf_out="-2"), "finger count nf_out = -2 is below 1"),
    "fractional_fingers": (sizes_text(nf_out="1.5"), "finger count nf_out = 1.5 is not a whole number"),
    "float_fingers": (sizes_text(nf_out="2.0"), "finger count nf_out = 2.0 is not a whole number"),
}


def write_family(root, sizes=None, edits=()):
    """A cells tree under ROOT holding a copy of the XOR2 family and one size file."""
    folder = Path(root) / "cells" / "xor2"
    folder.mkdir(parents=True)
    source = (FAMILY / "xor2.py").read_text()

    # Apply each edit exactly once, so a changed family source fails the case
    for old, new in edits:
        count = source.count(old)
        if count != 1:
            raise ValueError(f"{FAMILY / 'xor2.py'}: '{old}' found {count} times, expected once")
        source = source.replace(old, new)
    (folder / "xor2.py").write_text(source)

    if sizes is None:
        shutil.copyfile(FAMILY / "XOR2_X1.toml", folder / "XOR2_X1.toml")
    elif isinstance(sizes, bytes):
        (folder / "XOR2_X1.toml").write_bytes(sizes)
    elif sizes is not False:
        (folder / "XOR2_X1.toml").write_text(sizes)
    return folder.parent


def write_without(source, target, layer=None, label=None):
    """A copy of a cell GDS with every shape of LAYER or every text LABEL taken out."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    if layer is not None:
        index = layout.find_layer(*layer)
        if index is None or top.shapes(index).is_empty():
            raise ValueError(f"{source}: no shapes on {layer[0]}/{layer[1]} to take out")
        top.shapes(index).clear()
    if label is not None:
        removed = 0
        for index in layout.layer_indexes():
            texts = [shape for shape in top.shapes(index).each()
                     if shape.is_text() and shape.text_string == label]
            for shape in texts:
                top.shapes(index).erase(shape)
            removed += len(texts)
        if not removed:
            raise ValueError(f"{source}: no label {label} to take out")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return target
