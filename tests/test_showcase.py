"""Showcase flow configuration tests."""

import pytest

from vumaj import block
from vumaj.block import BlockError

MAIN = ["build/views/vumaj_typ_1p20V_25C.lib", "build/views/vumaj_slow_1p08V_125C.lib"]
TYP_LINE = "VUMAJ_TYP_LIB = build/views/vumaj_typ_1p20V_25C.lib\n"


def test_config_names_main_liberty_files():
    print(f"\nshowcase: Liberty files named by {block.CONFIG.relative_to(block.ROOT)}")
    named = block.liberty_files(block.CONFIG)
    for path in named:
        print(f"  {path}")
    assert sorted(named) == sorted(MAIN)
    assert not [path for path in named if path.startswith("build/views/early/")]
    assert "vumaj_*" not in block.CONFIG.read_text()


@pytest.mark.parametrize("line", [
    "VUMAJ_TYP_LIB = build/views/early/vumaj_typ_1p20V_25C_early.lib\n",
    "VUMAJ_TYP_LIB = build/views/vumaj_typ_1p20V_25C.lib \\\n    build/views/early/vumaj_typ_1p20V_25C_early.lib\n",
    "VUMAJ_TYP_LIB = $(wildcard build/views/vumaj_*.lib)\n",
    "VUMAJ_TYP_LIB = build/views/vumaj_typ_*.lib\n",
    TYP_LINE + "export ADDITIONAL_TYP_LIBS += $(VUMAJ_ROOT)/build/views/early/vumaj_typ_1p20V_25C_early.lib\n",
], ids=["early", "early_continued", "wildcard", "glob", "early_added"])
def test_config_with_early_or_glob_refused(tmp_path, line):
    config = tmp_path / "config.mk"
    text = block.CONFIG.read_text()
    assert text.count(TYP_LINE) == 1, "the committed configuration no longer names the typical file on one line"
    config.write_text(text.replace(TYP_LINE, line))
    print(f"\nshowcase: configuration with {line.splitlines()[-1].strip()!r}")
    with pytest.raises(BlockError) as caught:
        block.liberty_files(config)
    print(f"  refused: {caught.value}")
    assert "config.mk:" in str(caught.value)
