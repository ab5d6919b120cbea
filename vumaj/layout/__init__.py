"""Layout back ends behind one call."""

from pathlib import Path

from vumaj import cells, template as row_template
from vumaj.layout import kdb

ROOT = Path(__file__).resolve().parent.parent.parent
BUILT_TEMPLATE = ROOT / "build" / "template" / "sg13g2.json"
GDS_DIR = ROOT / "build" / "gds"


def draw(cell, sizes=None, out_dir=GDS_DIR, name=None, template_path=BUILT_TEMPLATE):
    """Draw one cell with its family's back end and write build/gds/NAME.gds."""
    sizes = cell.sizes if sizes is None else sizes
    name = name or cell.name
    template = row_template.load(template_path)
    path = Path(out_dir) / f"{name}.gds"
    backend = cell.family.BACKEND
    if backend == "kdb":
        kdb.check_template(template, template_path)
        try:
            canvas = kdb.Canvas(template, name, cells.sites(cell.family, sizes))
            cell.family.layout(canvas, sizes)
        except kdb.LayoutError as error:
            raise type(error)(f"{cells.shown(cell.family.SOURCE)}: {error}") from None
        return canvas.write(path)
    if backend == "flexcell":
        from vumaj.layout import flexcell
        return flexcell.draw(name, sizes, out_dir)
    raise kdb.LayoutError(f"{cell.family.SOURCE}: unknown layout back end {backend}")
