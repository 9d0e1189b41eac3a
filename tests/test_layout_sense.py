import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rf_array  # noqa: E402
import rf_sense  # noqa: E402


def drawing(contact_x):
    """A psdm box from x = 0 to 1 and one of the column's poly contacts centred at contact_x."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("licon9_case")
    draw = rf_sense.Draw(layout, cell)
    draw.box("psdm", 0, 0, 1, 1)
    draw.pc(contact_x, 0.5)
    return layout, cell


def test_contact_near_psdm_is_flagged():
    layout, cell = drawing(1 + 0.05 + 0.085)
    assert rf_sense.licon9_violations(layout, cell).count() == 1


def test_contact_clear_of_psdm_passes():
    layout, cell = drawing(1 + 0.2 + 0.085)
    assert rf_sense.licon9_violations(layout, cell).count() == 0


def test_drawn_column_keeps_licon9_and_taps():
    layout, top = rf_sense.build()
    assert rf_sense.poly_contacts(layout, top).count() > 0
    assert rf_sense.licon9_violations(layout, top).count() == 0
    assert rf_sense.largest_tap_distance(layout, top) < 15


def test_column_abuts_the_array():
    layout, top = rf_sense.build()
    box = top.dbbox()
    assert box.left == 0 and box.right == pytest.approx(rf_array.WIDTH)
    assert box.bottom == 0
    pins = [shape.text for shape in top.shapes(layout.layer(*rf_sense.LAYERS["met1_label"])).each()]
    rbl = next(text for text in pins if text.string == "RBL")
    assert rbl.x * layout.dbu == pytest.approx(rf_array.centre(rf_array.READ))
    assert rbl.y * layout.dbu > box.height() - 0.23


def test_write_bitline_pins_lie_on_the_array_lines():
    layout, top = rf_sense.build()
    height = top.dbbox().height()
    pins = {shape.text.string: shape.text for shape in top.shapes(layout.layer(*rf_sense.LAYERS["met1_label"])).each()}
    assert "DL" not in pins
    for name, left in (("WBL", rf_array.PG_Q), ("WBLB", rf_array.PG_QB)):
        x = pins[name].x * layout.dbu
        assert abs(x - rf_array.centre(left)) < 0.115
        assert pins[name].y * layout.dbu > height - 0.23


def test_violation_leaves_no_gds(tmp_path, monkeypatch):
    out = tmp_path / "rf_sense.gds"
    out.write_text("stale")
    monkeypatch.setattr(rf_sense, "build", lambda: drawing(0.5))
    monkeypatch.setattr(sys, "argv", ["rf_sense.py", "--out", str(out)])
    with pytest.raises(SystemExit, match="licon.9"):
        rf_sense.main()
    assert not out.exists()


def rbl_net_region(layout, top, name):
    """The shapes on one layer of the net under the RBL pin, traced through li, contacts, poly and metal."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {key: l2n.make_layer(layout.layer(*rf_sense.LAYERS[key]), key)
              for key in ("poly", "licon", "li", "mcon", "met1", "via", "met2")}
    chain = ("poly", "licon", "li", "mcon", "met1", "via", "met2")
    for key in chain:
        l2n.connect(layers[key])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    height = -rf_sense.BOTTOM
    net = l2n.probe_net(layers["met1"], db.DPoint(rf_sense.RBL_PIN, height - 0.1))
    return l2n.shapes_of_net(net, layers[name], True)


def test_rbl_metal_stays_above_the_tracks():
    layout, top = rf_sense.build()
    height = -rf_sense.BOTTOM
    met1 = rbl_net_region(layout, top, "met1")
    assert not met1.is_empty()
    assert met1.bbox().bottom * layout.dbu > height + rf_sense.SHIELD_Y + 0.13
    assert rbl_net_region(layout, top, "met2").is_empty()


def test_first_stage_poly_is_mirrored():
    layout, top = rf_sense.build()
    height = -rf_sense.BOTTOM
    window = db.DBox(0, height + rf_sense.STACK_BOTTOM - 0.3, rf_sense.WIDTH, height + rf_sense.PAIR_CONTACT_Y + 0.3)
    poly = db.Region(top.shapes(layout.layer(*rf_sense.LAYERS["poly"]))).merged() & db.Region(window.to_itype(layout.dbu))
    mirror = db.ICplxTrans(1.0, 180.0, True, round(rf_sense.WIDTH / layout.dbu), 0)
    assert (poly ^ poly.transformed(mirror)).is_empty()
