# ---------------------------------------------------------------------------
# test_saturation_list.py  the saturation bench lists every analog MOSFET
# ---------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "saturation.sp"

INSTANCES = {"xinput": "r2r_input", "xclass": "r2r_classab", "xgm": "r2r_gmloop", "xbias": "r2r_bias"}


def listed(deck_text):
    """(instance, device, model) of every entry in the deck's device list"""
    models = dict(re.findall(r"^set (\w+) = m(sky130_fd_pr__\w+)$", deck_text, re.M))
    entries = set()
    for line in re.findall(r"^set (?:devices|outputs) = \((.*)\)$", deck_text, re.M):
        for word in line.split():
            if word in ("$devices", "$outputs"):
                continue
            instance, device, model = word.split(".")
            entries.add((instance, device, models[model.lstrip("$")]))
    return entries


def in_cells():
    """(instance, device, model) of every MOSFET of the listed blocks"""
    entries = set()
    for instance, cell in INSTANCES.items():
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        for device, model in re.findall(r"^(x\w+)\s.*?\b(sky130_fd_pr__[np]fet_\w+)", text, re.M):
            entries.add((instance, device, model))
    return entries


def test_deck_lists_every_mosfet_of_the_analog_blocks():
    deck = listed(DECK.read_text())
    cells = in_cells()
    assert cells, "no MOSFET found in the cells"
    assert deck - cells == set(), "listed but not in the cells"
    assert cells - deck == set(), "in the cells but not listed"


def test_a_device_left_out_is_seen():
    text = DECK.read_text().replace(" xclass.xm17.$pl", "")
    assert ("xclass", "xm17", "sky130_fd_pr__pfet_01v8_lvt") in in_cells() - listed(text)


def test_a_wrong_model_is_seen():
    text = DECK.read_text().replace("xclass.xm17.$pl", "xclass.xm17.$nl")
    assert listed(text) != in_cells()
