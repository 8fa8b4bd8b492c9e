# ==============================================================================
# test_tech.py  Layer map against the kit and ihp-gdsfactory
# ==============================================================================

import importlib.util
import os
import pathlib
import re
import xml.etree.ElementTree as ET

import pytest

from avrel.tech import LAYERS

KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def full_name(name):
    """Avrel's layer name as the kit writes it: Activ is Activ.drawing."""
    return name if "." in name else f"{name}.drawing"


def kit_layers():
    """{name: (layer, datatype)} from the kit's KLayout layer properties."""
    path = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_LAYERS
    found = {}
    for entry in ET.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and (match := re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source.strip())):
            found[name.strip()] = (int(match[1]), int(match[2]))
    return found


def package_layers():
    """{name: (layer, datatype)} from ihp-gdsfactory's layers.yaml, read as data."""
    spec = importlib.util.find_spec("ihp")
    assert spec and spec.submodule_search_locations, "ihp-gdsfactory is not installed"
    text = (pathlib.Path(spec.submodule_search_locations[0]) / "layers.yaml").read_text()
    return {name: (int(layer), int(datatype)) for name, layer, datatype
            in re.findall(r"^  (\w+):\n    layer: \[(\d+), (\d+)\]", text, re.M)}


@pytest.mark.parametrize("name", sorted(LAYERS))
def test_layer_numbers_are_the_kits(name):
    assert kit_layers()[full_name(name)] == LAYERS[name]


@pytest.mark.parametrize("name", sorted(LAYERS))
def test_layer_numbers_agree_with_ihp_gdsfactory(name):
    assert package_layers()[full_name(name).replace(".", "")] == LAYERS[name]
