"""Layer map tests"""

import importlib
import importlib.metadata
import sys
import types

import pytest

from ember import tech


def stub_kit(missing=None):
    """An ihp package stand-in whose PDK serves OWN_MAP, less one layer if asked."""
    table = {}
    for name, (layer, purpose) in tech.DRAWN.items():
        if name != missing:
            number, datatype = tech.OWN_MAP[name]
            table[layer + purpose] = types.SimpleNamespace(layer=number, datatype=datatype)
    module = types.ModuleType("ihp")
    module.PDK = types.SimpleNamespace(name="IHP", layers=types.SimpleNamespace(**table),
                                       activate=lambda: None)
    return module


def real_kit_layers():
    try:
        from ihp.tech import LAYER
    except ImportError as error:
        pytest.fail(f"ihp-gdsfactory must be installed for this test: {error!r}")
    return LAYER


@pytest.fixture
def kit_module():
    """sys.modules as the test patches it, and ember.tech reloaded with the real import afterwards"""
    with pytest.MonkeyPatch.context() as patch:
        yield patch
    importlib.reload(tech)


def test_failed_import_falls_back(kit_module, capsys):
    # block the import of ihp
    kit_module.setitem(sys.modules, "ihp", None)
    importlib.reload(tech)

    assert tech.SOURCE == "ember"
    assert tech.LAYERS == tech.OWN_MAP
    assert tech.SPECS == {}
    error = capsys.readouterr().err
    assert "ihp-gdsfactory" in error
    assert "klayout.db on the project's own map" in error


def test_complete_stub_is_used(kit_module, capsys):
    # serve every layer from a stand-in module
    kit_module.setitem(sys.modules, "ihp", stub_kit())
    importlib.reload(tech)

    assert tech.SOURCE == "ihp-gdsfactory"
    assert tech.LAYERS == tech.OWN_MAP
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("missing", sorted(tech.DRAWN))
def test_missing_layer_falls_back(kit_module, capsys, missing):
    # drop one layer from the stand-in module
    kit_module.setitem(sys.modules, "ihp", stub_kit(missing))
    importlib.reload(tech)

    assert tech.SOURCE == "ember"
    assert tech.LAYERS == tech.OWN_MAP
    error = capsys.readouterr().err
    assert "own map" in error


def test_installed_kit_version():
    real_kit_layers()
    assert importlib.metadata.version("ihp-gdsfactory") == "2.0.1"


def test_installed_kit_is_used():
    real_kit_layers()
    importlib.reload(tech)
    assert tech.SOURCE == "ihp-gdsfactory"


@pytest.mark.parametrize("name", sorted(tech.DRAWN))
def test_maps_agree(name):
    layers = real_kit_layers()
    layer, purpose = tech.DRAWN[name]

    # look the layer up without going through ember.tech
    entry = getattr(layers, layer + purpose, None)
    assert entry is not None, f"ihp-gdsfactory has no layer {layer + purpose}"
    kit = (int(entry.layer), int(entry.datatype))

    print(f"{name}: ihp-gdsfactory {kit}, own {tech.OWN_MAP[name]}")
    assert kit == tech.OWN_MAP[name]


def test_unknown_layer():
    with pytest.raises(KeyError):
        tech.layer("nokit_layer")


def test_known_layer():
    assert tech.layer("Metal1") == tech.LAYERS["Metal1"]
