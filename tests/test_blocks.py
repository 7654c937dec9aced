from pathlib import Path

import klayout.db as db
import pytest

from dhora import kit
from dhora.layout import blocks

ROOT = Path(__file__).resolve().parents[1]


def _subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"no .subckt {name} in {path}")


def _labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    index = layout.find_layer(*kit.layer("met1.label"))
    texts = {}
    for shape in top.shapes(index).each():
        if shape.is_text():
            texts.setdefault(shape.text_string, []).append(shape.dtext.position())
    return layout, top, texts


@pytest.fixture(scope="module")
def bias_ref_gds(tmp_path_factory):
    return blocks.build("ref", tmp_path_factory.mktemp("gds") / "bias_ref.gds")


def test_ports_match_the_schematic(bias_ref_gds):
    layout, top, texts = _labels(bias_ref_gds)
    assert top.name == "bias_ref"
    assert sorted(texts) == sorted(_subckt_ports(ROOT / "cells" / "bias_ref.spice", "bias_ref"))


def test_every_port_label_sits_on_met1(bias_ref_gds):
    layout, top, texts = _labels(bias_ref_gds)
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("met1"))))
    for name, points in texts.items():
        assert len(points) == 1, name
        spot = db.Box(points[0].to_itype(layout.dbu), points[0].to_itype(layout.dbu)).enlarged(1, 1)
        assert not (metal & db.Region(spot)).is_empty(), f"label {name} is not on met1"


def test_unknown_block_is_refused():
    with pytest.raises(blocks.BlockError, match="no layout for 'nokit'"):
        blocks.build("nokit")


def test_same_source_gives_the_same_gds(bias_ref_gds, tmp_path):
    again = blocks.build("ref", tmp_path / "bias_ref.gds")
    assert again.read_bytes() == bias_ref_gds.read_bytes()
