import klayout.db as db
import pytest

from dhora import kit, ngspice
from dhora.layout import devices as dv
from dhora.layout.rules import NWELL_NDIFF_SPACE, VIA1, VIA1_END, VIA1_PAD

UPPER = ["via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]


def region(cell, name):
    index = cell.layout().find_layer(*kit.layer(name))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def size(box):
    return round(box.width(), 4), round(box.height(), 4)


# keep-out sizes by hand: width 2*0.265 + nf*L + (nf-1)*0.28 + 2*(0.18 + 0.19),
# height W + 0.32 (drain bar) + 0.805 (gate stack and npc) + 2*0.19
@pytest.mark.parametrize("model, w, l, nf, expected", [
    (dv.NFET, 0.42, 1, 1, (2.27, 1.925)),
    (dv.NFET, 2, 4, 4, (18.11, 3.505)),
    (dv.PFET, 1, 0.5, 2, (2.55, 2.505)),
    (dv.PFET, 0.42, 0.35, 3, (2.88, 1.925)),
])
def test_mos_keepout(layout, model, w, l, nf, expected):
    device = dv.mos(layout, model, w, l, nf)
    assert size(device.keepout) == expected
    assert device.keepout.left == 0 and device.keepout.bottom == 0
    assert device.params == {"w": w, "l": l, "nf": nf}


def test_mos_gate_count(layout):
    device = dv.mos(layout, dv.NFET, 2, 4, 4)
    gates = region(device.cell, "poly") & region(device.cell, "diff")
    assert gates.count() == 4
    assert all(size(polygon.bbox().to_dtype(0.001)) == (4, 2) for polygon in gates.each())


def test_pnp_and_tap_keepout(layout):
    assert size(dv.pnp(layout).keepout) == (7.08, 7.08)
    assert size(dv.pnp(layout, "W0p68L0p68").keepout) == (4.36, 4.36)
    assert size(dv.tap(layout, "p").keepout) == (1.04, 1.04)
    assert size(dv.tap(layout, "n").keepout) == (1.04, 1.04)


def every_device(layout):
    yield dv.mos(layout, dv.NFET, 0.42, 1, 1)
    yield dv.mos(layout, dv.NFET, 2, 4, 4)
    yield dv.mos(layout, dv.PFET, 1, 0.5, 2)
    yield dv.pnp(layout)
    yield dv.pnp(layout, "W0p68L0p68")
    yield dv.tap(layout, "p")
    yield dv.tap(layout, "n")
    yield dv.tap_ring(layout, db.DBox(0, 0, 2, 1), "p")
    yield dv.tap_ring(layout, db.DBox(0, 0, 2, 1), "n")


def test_pins_on_met1_and_wide_enough_for_via1(layout):
    landing = VIA1_PAD / 1000
    assert VIA1_PAD == VIA1 + 2 * VIA1_END == 320
    expected = {"nfet": "dgs", "pfet": "dgs", "pnp": "bce", "ptap": "b", "ntap": "b"}
    for device in every_device(layout):
        kind = next(key for key in expected if device.model.startswith(key) or key in device.model)
        assert sorted(device.pins) == sorted(expected[kind]), device.model
        metal = region(device.cell, "met1")
        for boxes in device.pins.values():
            for box in boxes:
                assert min(box.width(), box.height()) >= landing - 1e-9
                assert (db.Region(box.to_itype(0.001)) - metal).is_empty()


def test_mos_bar_order(layout):
    device = dv.mos(layout, dv.PFET, 1, 0.5, 2)
    diff = region(device.cell, "diff").bbox().to_dtype(0.001)
    drain, source, gate = (device.pins[pin][0] for pin in "dsg")
    assert drain.bottom >= diff.top
    assert source.top <= diff.bottom
    assert gate.top < source.bottom
    for bar in (drain, source, gate):
        assert bar.width() >= diff.width()


def test_no_met2_or_higher(layout):
    for device in every_device(layout):
        for name in UPPER:
            assert region(device.cell, name).is_empty(), (device.model, name)


def test_layers_stay_inside_keepout(layout):
    margin = dv.KEEPOUT / 1000
    for device in every_device(layout):
        inner = device.keepout.enlarged(-margin, -margin).to_itype(0.001)
        for name in ["diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nsdm", "psdm", "lvtn", "npc", "pnp"]:
            outside = region(device.cell, name) - db.Region(inner)
            assert outside.is_empty(), (device.model, name)


def test_pfet_nwell_fills_keepout(layout):
    device = dv.mos(layout, dv.PFET, 0.42, 0.35, 1)
    well = region(device.cell, "nwell")
    assert well.count() == 1 and well.bbox().to_dtype(0.001) == device.keepout
    pdiff = region(device.cell, "diff").bbox().to_dtype(0.001)
    assert pdiff.left - device.keepout.left >= 0.18
    nfet = dv.mos(layout, dv.NFET, 0.42, 0.15, 1)
    assert region(nfet.cell, "nwell").is_empty()
    ndiff = region(nfet.cell, "diff").bbox().to_dtype(0.001)
    assert ndiff.left - nfet.keepout.left >= NWELL_NDIFF_SPACE / 1000


@pytest.mark.parametrize("model, w, l, words", [
    (dv.NFET, 0.3, 1, ["nfet_01v8_lvt", "W 0.3 um", "W from 0.42"]),
    (dv.NFET, 0.415, 1, ["nfet_01v8_lvt", "W 0.415 um", "W from 0.42"]),
    (dv.NFET, 0.42, 0.145, ["nfet_01v8_lvt", "L 0.145 um", "L from 0.15"]),
    (dv.NFET, 0.42, 20.205, ["nfet_01v8_lvt", "L 20.205 um", "20.2 um"]),
    (dv.PFET, 1, 0.15, ["pfet_01v8_lvt", "L 0.15 um", "L from 0.35"]),
    (dv.PFET, 1, 0.345, ["pfet_01v8_lvt", "L 0.345 um", "L from 0.35"]),
])
def test_size_without_model_is_refused(layout, model, w, l, words):
    with pytest.raises(kit.KitError) as error:
        dv.mos(layout, model, w, l, 1)
    for word in words:
        assert word in str(error.value)


def test_finger_width_is_checked(layout):
    assert dv.mos(layout, dv.NFET, 0.42, 0.5, 3).params["w"] == 0.42
    with pytest.raises(kit.KitError, match="W 0.415 um"):
        dv.mos(layout, dv.NFET, 0.415, 0.5, 3)


@pytest.mark.parametrize("model, w, l", [(dv.NFET, 0.42, 0.15), (dv.PFET, 0.42, 0.35), (dv.NFET, 1, 8)])
def test_size_at_the_limit_is_drawn(layout, model, w, l):
    assert dv.mos(layout, model, w, l, 1).params["l"] == l


# the project's ngspice runs with ngbehavior=hsa, which refuses L = lmax of the top bin
@pytest.mark.parametrize("length, modelled", [(20.195, True), (20.2, False)])
def test_longest_length_follows_ngspice(layout, tmp_path, length, modelled):
    deck = f"""\
* one nfet_01v8_lvt at L {length} um
.lib {kit.model_library()} tt
xm1 d g 0 0 {dv.NFET} w=0.42 l={length}
vd d 0 0.9
vg g 0 0.9
.control
op
let drain = -i(vd)
print drain
.endc
.end
"""
    try:
        figures = ngspice.run(deck, tmp_path)
    except ngspice.NgspiceError as refusal:
        assert not modelled, str(refusal)
        assert "could not find a valid modelname" in (tmp_path / ngspice.LOG_NAME).read_text()
        with pytest.raises(kit.KitError, match=f"L {length:g} um is in no model bin"):
            dv.mos(layout, dv.NFET, 0.42, length, 1)
    else:
        assert modelled, f"ngspice simulated L {length} um"
        assert figures["drain"] > 0
        assert "valid modelname" not in (tmp_path / ngspice.LOG_NAME).read_text()
        assert kit.check_size(dv.NFET, 0.42, length).model == "nlowvt_model.33"
        assert dv.mos(layout, dv.NFET, 0.42, length, 1).params["l"] == length


def test_bad_mos_arguments(layout):
    with pytest.raises(dv.SizeError, match="grid"):
        dv.mos(layout, dv.NFET, 0.4213, 1, 1)
    with pytest.raises(dv.SizeError, match="fingers"):
        dv.mos(layout, dv.NFET, 0.42, 1, 0)
    with pytest.raises(ValueError, match="not sky130_fd_pr__nfet_01v8$"):
        dv.mos(layout, "sky130_fd_pr__nfet_01v8", 0.42, 1, 1)
    coarse = db.Layout()
    coarse.dbu = 0.005
    with pytest.raises(ValueError, match="dbu"):
        dv.mos(coarse, dv.NFET, 0.42, 1, 1)


def test_pnp_emitter_and_marker(layout):
    for size_name, area in (("W3p40L3p40", 11.56), ("W0p68L0p68", 0.4624)):
        device = dv.pnp(layout, size_name)
        emitter = region(device.cell, "diff")
        assert emitter.count() == 1
        assert emitter.area() * 1e-6 == pytest.approx(area)
        assert device.model == f"sky130_fd_pr__pnp_05v5_{size_name}"
        assert (region(device.cell, "nwell") - region(device.cell, "pnp")).is_empty()
        assert (region(device.cell, "tap") - region(device.cell, "pnp")).is_empty()
    with pytest.raises(dv.SizeError, match="W3p40L3p40"):
        dv.pnp(layout, "W1p00L1p00")


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_closed(layout, kind):
    inner = db.DBox(0, 0, 2, 1)
    ring = dv.tap_ring(layout, inner, kind)
    assert dv.ring_is_closed(ring.cell, inner)
    assert dv.ring_is_closed(ring.cell, inner, "li1")
    assert not dv.ring_is_closed(ring.cell, db.DBox(-0.5, 0, 2, 1))
    assert not dv.ring_is_closed(ring.cell, db.DBox(0, 0, 2, 1.5))
    well = region(ring.cell, "nwell")
    assert well.is_empty() if kind == "p" else well.bbox().to_dtype(0.001) == ring.keepout


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_with_a_side_removed_is_open(layout, side):
    inner = db.DBox(0, 0, 2, 1)
    ring = dv.tap_ring(layout, inner, "p")
    shapes = ring.cell.shapes(layout.find_layer(*kit.layer("tap")))
    pick = {"left": lambda box: box.right <= 0, "right": lambda box: box.left >= 2000,
            "bottom": lambda box: box.top <= 0 and box.width() > 3000,
            "top": lambda box: box.bottom >= 1000 and box.width() > 3000}[side]
    doomed = [shape for shape in shapes.each() if pick(shape.box)]
    assert len(doomed) == 1
    shapes.erase(doomed[0])
    assert not dv.ring_is_closed(ring.cell, inner)
    assert dv.ring_is_closed(ring.cell, inner, "li1")


def test_ring_check_refuses_bad_input(layout):
    ring = dv.tap_ring(layout, db.DBox(0, 0, 2, 1), "p")
    with pytest.raises(ValueError):
        dv.ring_is_closed(ring.cell, db.DBox())
    empty = layout.create_cell("empty")
    assert not dv.ring_is_closed(empty, db.DBox(0, 0, 2, 1))
    with pytest.raises(ValueError, match="kind"):
        dv.tap_ring(layout, db.DBox(0, 0, 2, 1), "x")
    with pytest.raises(ValueError, match="kind"):
        dv.tap(layout, "pn")


def test_ring_in_caller_coordinates(layout):
    inner = db.DBox(1.0025, 2, 3, 4.001)
    ring = dv.tap_ring(layout, inner, "n")
    held = ring.params["inner"]
    assert held.contains(inner.p1) and held.contains(inner.p2)
    assert size(held) == (2.0, 2.005)
    assert size(ring.keepout) == (3.84, 3.845)

