import pytest

db = pytest.importorskip("klayout.db")

from layout import pins


def drawn(tmp_path, label_at):
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("ota_core")
    metal = layout.layer(70, 20)
    text = layout.layer(70, 5)
    top.shapes(metal).insert(db.Box(-2000, 0, 0, 200))
    top.shapes(metal).insert(db.Box(-200, 1000, 0, 21000))
    top.shapes(text).insert(db.Text("VBS", db.Trans(db.Point(*label_at))))
    path = str(tmp_path / "cell.gds")
    layout.write(path)
    return path


def test_label_and_trunk_from_the_lower_left_corner(tmp_path):
    found, width, height = pins.pins(drawn(tmp_path, (-100, 2000)))
    x, y, low, high = found["VBS"]
    assert (width, height) == pytest.approx((10.0, 105.0))
    assert (x, y, low, high) == pytest.approx((9.5, 10.0, 5.0, 105.0))


def test_label_off_metal_fails(tmp_path):
    with pytest.raises(SystemExit, match="no metal3"):
        pins.pins(drawn(tmp_path, (-1000, 5000)))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(Exception):
        pins.pins(str(tmp_path / "absent.gds"))
