"""Layout pictures rendered with the kit's layer properties."""

import struct

import klayout.db as db
import pytest

from floorbias import picture, tech


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.fixture
def gds(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("tiny")
    for name, box in [
        ("Activ", (0, 0, 4000, 1000)),
        ("GatPoly", (1500, -300, 2500, 1300)),
        ("Metal1", (0, 2000, 4000, 2500)),
        ("Metal3", (0, 3000, 4000, 3400)),
    ]:
        top.shapes(layout.layer(*tech.LAYERS[name])).insert(db.Box(*box))
    path = tmp_path / "tiny.gds"
    layout.write(str(path))
    return path


def test_renders_at_requested_width(gds, tmp_path):
    png = tmp_path / "tiny.png"
    assert picture.main([str(gds), str(png), "--width", "300"]) == 0
    width, height = png_size(png)
    assert width == 300
    assert 0 < height < width
    assert list(tmp_path.glob("*.part*")) == []


def test_missing_gds_writes_nothing(tmp_path):
    png = tmp_path / "out.png"
    with pytest.raises(FileNotFoundError, match="no layout"):
        picture.render(str(tmp_path / "absent.gds"), str(png))
    assert picture.main([str(tmp_path / "absent.gds"), str(png)]) == 1
    assert list(tmp_path.iterdir()) == []


def test_missing_layer_properties_writes_nothing(gds, tmp_path, monkeypatch):
    png = tmp_path / "out.png"
    with pytest.raises(FileNotFoundError, match="no layer properties"):
        picture.render(str(gds), str(png), layers=str(tmp_path / "absent.lyp"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert picture.main([str(gds), str(png)]) == 1
    assert not png.exists()
    assert [path.name for path in tmp_path.iterdir()] == ["tiny.gds"]
