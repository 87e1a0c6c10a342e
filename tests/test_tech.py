"""Kit layer map and rules."""

import pytest

from artrim.layout import tech


def test_kit_layer_map_holds_the_layers_drawn():
    layers = tech.load_tech().layers
    assert layers["nwell.drawing"] == (64, 20)
    assert layers["met1.pin"] == (68, 16)
    assert all(name in layers for name in tech.LAYERS_USED)


def test_missing_layer_properties_fail(tmp_path):
    with pytest.raises(tech.TechError, match="missing"):
        tech.load_tech(tmp_path / "nokit")


def test_garbled_layer_properties_fail(tmp_path):
    path = tmp_path / tech.LAYER_PROPERTIES
    path.parent.mkdir(parents=True)
    path.write_text("<layer-properties><properties><name>nwell.drawing - 64/20</name>")
    with pytest.raises(tech.TechError, match="cannot be read"):
        tech.load_tech(tmp_path)


def test_layer_properties_without_layers_fail(tmp_path):
    path = tmp_path / "empty.lyp"
    path.write_text("<layer-properties><properties><name>no layer here</name></properties></layer-properties>")
    with pytest.raises(tech.TechError, match="name no layers"):
        tech.read_layer_map(path)


def test_layer_map_lacking_a_used_layer_fails(tmp_path):
    path = tmp_path / tech.LAYER_PROPERTIES
    path.parent.mkdir(parents=True)
    path.write_text("<layer-properties><properties><name>nwell.drawing - 64/20</name></properties>"
                    "</layer-properties>")
    with pytest.raises(tech.TechError, match="lacks diff.drawing"):
        tech.load_tech(tmp_path)


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.TechError, match="PDK_ROOT is not set"):
        tech.load_tech()


def test_unknown_layer_name_fails():
    with pytest.raises(tech.TechError, match="not in the kit's layer map"):
        tech.load_tech().layer("nokit.drawing")
