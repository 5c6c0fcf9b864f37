"""Cells as gdsfactory components, the klayout.db fallback and the GDS they give"""

import importlib
import sys
from pathlib import Path

import klayout.db as db
import pytest

import ember
from ember import cells, tech
from ember.views import gds

ROOT = Path(__file__).parent.parent


def lef_pins(path):
    """{pin: {layer: [rect, ...]}} of a LEF macro."""
    pins = {}
    current = layer = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = words[1]
            pins[current] = {}
        elif words[:1] == ["END"] and current and words[1:2] == [current]:
            current = None
        elif current and words[:1] == ["LAYER"]:
            layer = words[1]
            pins[current].setdefault(layer, [])
        elif current and words[:1] == ["RECT"]:
            pins[current][layer].append(tuple(float(value) for value in words[1:5]))
    if not pins:
        raise ValueError(f"{path}: no PIN in the LEF")
    return pins


def kit_layer(component, index):
    """The kit's layer name of a layer index, through the library's layer map."""
    info = component.kcl.layout.get_info(index)
    for name, numbers in tech.LAYERS.items():
        if numbers == (info.layer, info.datatype):
            return tech.DRAWN[name][0]
    raise KeyError(f"layer {info} is not one that the library draws")


def inside(point, rect):
    x, y = point
    return rect[0] - 1e-9 <= x <= rect[2] + 1e-9 and rect[1] - 1e-9 <= y <= rect[3] + 1e-9


@pytest.mark.parametrize("cell", cells.ROW_CELLS, ids=lambda cell: cell.NAME)
def test_ports_match_lef_pins_by_name_and_layer(cell):
    component = ember.component(cell.NAME)
    pins = lef_pins(ROOT / "lef" / f"{cell.NAME}.lef")
    ports = {port.name: port for port in component.ports}
    print(f"{cell.NAME}: ports {sorted(ports)}, LEF pins {sorted(pins)}")
    assert sorted(ports) == sorted(pins)
    for name, port in ports.items():
        layer = kit_layer(component, port.layer)
        centre = (port.dcplx_trans.disp.x, port.dcplx_trans.disp.y)
        print(f"  {name}: port on {layer} at {centre}, LEF on {sorted(pins[name])}")
        assert layer in pins[name]
        assert any(inside(centre, rect) for rect in pins[name][layer])


def test_lef_reader_refuses_a_file_without_pins(tmp_path):
    path = tmp_path / "nokit.lef"
    path.write_text("VERSION 5.8 ;\nMACRO nokit\nEND nokit\n")
    with pytest.raises(ValueError, match="no PIN"):
        lef_pins(path)


def test_lef_reader_finds_a_pin_on_another_layer(tmp_path):
    # a port on Metal1 must not match a pin drawn on Metal2
    path = tmp_path / "metal2.lef"
    path.write_text("MACRO x\n  PIN A\n    PORT\n      LAYER Metal2 ;\n"
                    "        RECT 0 0 1 1 ;\n    END\n  END A\nEND x\n")
    assert lef_pins(path) == {"A": {"Metal2": [(0.0, 0.0, 1.0, 1.0)]}}


def test_every_cell_has_a_component_named_as_the_cell():
    from ember.views import components

    every = cells.ALL + cells.PARTS + cells.REFERENCES
    assert sorted(components.FACTORIES) == sorted(cell.NAME for cell in every)
    for cell in every:
        component = ember.component(cell.NAME)
        print(f"{cell.NAME}: {len(component.ports)} ports")
        assert component.name == cell.NAME
        assert ember.component(cell.NAME) is not None
        # a part such as the adder core carries no pins of its own
        wanted = [] if cell in cells.PARTS else sorted(cell.PORTS)
        assert sorted(port.name for port in component.ports) == wanted


def test_unknown_cell_is_refused():
    with pytest.raises(KeyError):
        ember.component("nokit_inv_1")


def test_cells_are_drawn_through_gdsfactory():
    assert tech.SOURCE == "ihp-gdsfactory"
    for cell in cells.ALL:
        canvas = gds.build(cell)
        print(f"{cell.NAME}: {type(canvas).__name__}")
        assert type(canvas).__name__ == "ComponentCanvas"


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def shapes_by_layer(layout):
    """{(layer, datatype): (merged Region, sorted texts)} of the one top cell."""
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index)).merged()
        texts = sorted(f"{text.string}@{text.x},{text.y}"
                       for text in db.Texts(top.begin_shapes_rec(index)).each())
        if not region.is_empty() or texts:
            found[(info.layer, info.datatype)] = (region, texts)
    return found


def xor_differences(a, b):
    """Layers on which two layouts differ, by XOR of the merged shapes and by texts."""
    first, second = shapes_by_layer(a), shapes_by_layer(b)
    differ = []
    for key in sorted(set(first) | set(second)):
        region_a, texts_a = first.get(key, (db.Region(), []))
        region_b, texts_b = second.get(key, (db.Region(), []))
        if not (region_a ^ region_b).is_empty() or texts_a != texts_b:
            differ.append(key)
    return differ


def test_xor_finds_a_moved_box():
    # the comparison must see a 5 nm move on one layer, in either order
    a, b = db.Layout(), db.Layout()
    for layout, shift in ((a, 0), (b, 5)):
        layout.create_cell("top").shapes(layout.layer(8, 0)).insert(db.Box(shift, 0, 100, 100))
    assert xor_differences(a, b) == [(8, 0)]
    assert xor_differences(b, a) == [(8, 0)]


@pytest.fixture
def reload_tech():
    """ember.tech reloaded with the real import after the test."""
    yield
    importlib.reload(tech)


def test_fallback_draws_the_same_gds_through_klayout_db(tmp_path, capsys, reload_tech):
    assert tech.SOURCE == "ihp-gdsfactory"
    for cell in cells.ALL:
        canvas = gds.write(cell, tmp_path / f"{cell.NAME}.gds")
        assert type(canvas).__name__ == "ComponentCanvas"

    # the same cells with the import of ihp forced to fail
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(sys.modules, "ihp", None)
        importlib.reload(tech)
        error = capsys.readouterr().err
        print(error)
        assert "drawing through klayout.db on the project's own map" in error
        assert tech.SOURCE == "ember"
        with pytest.raises(RuntimeError, match="needs ihp-gdsfactory"):
            ember.component("ember_inv_1")
        for cell in cells.ALL:
            canvas = gds.write(cell, tmp_path / f"{cell.NAME}.fallback.gds")
            assert type(canvas).__name__ == "Canvas"

    for cell in cells.ALL:
        differ = xor_differences(read(tmp_path / f"{cell.NAME}.gds"),
                                 read(tmp_path / f"{cell.NAME}.fallback.gds"))
        print(f"{cell.NAME}: layers that differ {differ}")
        assert differ == []


@pytest.mark.parametrize("cell", cells.ALL, ids=lambda cell: cell.NAME)
def test_gds_is_the_same_when_written_twice(cell, tmp_path):
    gds.write(cell, tmp_path / "first.gds")
    gds.write(cell, tmp_path / "second.gds")
    first = (tmp_path / "first.gds").read_bytes()
    assert first == (tmp_path / "second.gds").read_bytes()

    # no timestamps: the twelve date words of BGNLIB are zero
    assert first[8:10] == b"\x01\x02"
    assert first[10:34] == bytes(24)

    # only the cell and the cells it places, no context or meta cell
    layout = read(tmp_path / "first.gds")
    names = sorted(each.name for each in layout.each_cell())
    expected = sorted([cell.NAME] + gds.placed(cell))
    print(f"{cell.NAME}: cells {names}")
    assert names == expected


# pictures

def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def test_picture_of_a_cell_is_scaled_to_it(tmp_path):
    from ember.views import pictures

    gds.write(cells.by_name("ember_inv_1"), tmp_path / "ember_inv_1.gds")
    png = tmp_path / "ember_inv_1.png"
    pictures.draw(tmp_path / "ember_inv_1.gds", png, pictures.properties(), 1.44, 3.36)
    print(f"picture {png_size(png)} pixels")
    assert png_size(png) == (288, 672)


def test_picture_without_gds_fails(tmp_path):
    from ember.views import pictures

    with pytest.raises(pictures.PictureError, match="no GDS"):
        pictures.draw(tmp_path / "nokit.gds", tmp_path / "nokit.png", pictures.properties(), 1, 1)
    assert not (tmp_path / "nokit.png").exists()


def test_picture_without_the_kit_colours_fails(monkeypatch):
    from ember.views import pictures

    monkeypatch.setattr(pictures, "LAYER_PROPERTIES", "libs.tech/klayout/tech/nokit.lyp")
    with pytest.raises(pictures.PictureError, match="no layer properties"):
        pictures.properties()
