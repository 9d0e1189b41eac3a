import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rf_array  # noqa: E402


def drawing(contact_x):
    """A psdm box from x = 0 to 1 and one poly contact centred at contact_x."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("licon9_case")
    paint = rf_array.Painter(layout, cell)
    paint.box("psdm", 0, 0, 1, 1)
    paint.poly_contact(contact_x, 0.5)
    return layout, cell


def test_contact_inside_psdm_is_flagged():
    layout, cell = drawing(0.5)
    assert rf_array.licon9_violations(layout, cell).count() == 1


def test_contact_near_psdm_is_flagged():
    layout, cell = drawing(1 + 0.05 + 0.085)
    assert rf_array.licon9_violations(layout, cell).count() == 1


def test_contact_clear_of_psdm_passes():
    layout, cell = drawing(1 + 0.2 + 0.085)
    assert rf_array.poly_contacts(layout, cell).count() == 1
    assert rf_array.licon9_violations(layout, cell).count() == 0


def test_drawn_array_keeps_licon9():
    layout, top = rf_array.build()
    assert rf_array.poly_contacts(layout, top).count() == 1040
    assert rf_array.licon9_violations(layout, top).count() == 0


def test_violation_leaves_no_gds(tmp_path, monkeypatch):
    out = tmp_path / "rf_array.gds"
    out.write_text("stale")
    monkeypatch.setattr(rf_array, "build", lambda: drawing(0.5))
    monkeypatch.setattr(sys, "argv", ["rf_array.py", "--out", str(out)])
    with pytest.raises(SystemExit, match="licon.9"):
        rf_array.main()
    assert not out.exists()
