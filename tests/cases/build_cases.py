"""Bad inputs for the build tests."""

import shutil
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
FAMILY = ROOT / "cells" / "xor2"

# Size files, each with the words its refusal must contain
SIZE_CASES = {
    "missing_symbol": ("[sizes]\nwn = 0.64\n", "size symbol wp is missing"),
    "unknown_symbol": ("[sizes]\nwn = 0.64\nwp = 1.00\nwx = 0.5\n", "unknown size symbols wx"),
    "text_value": ("[sizes]\nwn = 0.64\nwp = \"wide\"\n", "wp = 'wide' is not a positive number"),
    "boolean_value": ("[sizes]\nwn = true\nwp = 1.00\n", "wn = True is not a positive number"),
    "zero_value": ("[sizes]\nwn = 0\nwp = 1.00\n", "wn = 0 is not a positive number"),
    "negative_value": ("[sizes]\nwn = 0.64\nwp = -1.00\n", "wp = -1.0 is not a positive number"),
    "nan_value": ("[sizes]\nwn = nan\nwp = 1.00\n", "wn = nan is not a positive number"),
    "infinite_value": ("[sizes]\nwn = 0.64\nwp = inf\n", "wp = inf is not a positive number"),
    "no_table": ("wn = 0.64\nwp = 1.00\n", "has no [sizes] table"),
    "bad_syntax": ("[sizes]\nwn = = 0.64\nwp = 1.00\n", "cannot be read as TOML"),
    "bad_encoding": (b"[sizes]\nwn = 0.64\n# \xff\xfe\nwp = 1.00\n", "cannot be read as TOML"),
    "missing_file": (False, "size file is missing"),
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
