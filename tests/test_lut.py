import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from dhora import lut
from dhora.layout.devices import FINGER_WIDTH, NFET
from dhora.lut import Lut, LutError

FIXTURE = Path(__file__).parent / "cases" / "lut_nfet_01v8_lvt_tt27.npz"
THERMAL_VOLTAGE_27C = 1.380649e-23 * 300.15 / 1.602176634e-19


@pytest.fixture(scope="module")
def table():
    return Lut.load(FIXTURE)


def _arrays(path=FIXTURE):
    with np.load(path) as archive:
        return {key: archive[key] for key in archive.files}


def _save(path, arrays):
    with open(path, "wb") as handle:
        np.savez(handle, **arrays)
    return path


# the committed table

def test_fixture_is_the_layout_finger(table):
    assert table.device == NFET
    assert table.width == FINGER_WIDTH[NFET]
    assert table.polarity == "n"
    assert table.corners == ("tt",)
    assert list(table.temps) == [27.0]
    assert list(table.lengths) == [0.5, 0.7, 1.0]
    assert table.cards == ("nlowvt_model.21", "nlowvt_model.21", "nlowvt_model.20")
    assert list(table.vsb) == [0.0, 0.4]
    assert table.vgs.size == 37 and table.vds.size == 7
    assert table.data["id"].shape == (1, 1, 3, 2, 7, 37)
    assert "make_lut_fixture.py" in table.meta["generator"]
    assert table.meta["ngspice"].startswith("ngspice-")
    assert table.ngbehavior == "hsa"


def test_lookup_on_grid_is_the_stored_point(table):
    stored = table.data["gm"][0, 0, 2, 1, 3, 20]
    assert table.lookup("gm", 1.0, table.vgs[20], table.vds[3], 0.4) == pytest.approx(float(stored), rel=1e-12)


def test_lookup_between_points(table):
    # currents go on a log scale in VGS and in L, voltages on a linear one
    low, high = (float(table.data["id"][0, 0, 0, 0, 5, k]) for k in (16, 17))
    vgs = (table.vgs[16] + table.vgs[17]) / 2
    assert table.lookup("id", 0.5, vgs, table.vds[5], 0.0) == pytest.approx(math.sqrt(low * high), rel=1e-9)

    short, long = (float(table.data["gm"][0, 0, k, 0, 5, 30]) for k in (0, 1))
    assert table.lookup("gm", math.sqrt(0.35), table.vgs[30], table.vds[5]) == pytest.approx(
        math.sqrt(short * long), rel=1e-9)

    low, high = (float(table.data["vdsat"][0, 0, 0, 1, 4, k]) for k in (20, 21))
    vgs = 0.25 * table.vgs[20] + 0.75 * table.vgs[21]
    assert table.lookup("vdsat", 0.5, vgs, table.vds[4], 0.4) == pytest.approx(0.25 * low + 0.75 * high, rel=1e-9)


def test_lookup_of_a_current_is_linear_in_vds(table):
    # in triode a current goes as VDS, from almost nothing at VDS = 0
    low, high = (float(table.data["id"][0, 0, 0, 0, k, 30]) for k in (0, 1))
    vds = (table.vds[0] + table.vds[1]) / 2
    assert table.lookup("id", 0.5, table.vgs[30], vds) == pytest.approx((low + high) / 2, rel=1e-6)


def test_lookup_is_linear_in_vds_before_the_log_scale_in_vgs(table):
    current = table.data["id"][0, 0, 1, 1].astype(float)
    first = (current[4, 16] + current[5, 16]) / 2
    second = (current[4, 17] + current[5, 17]) / 2
    vgs, vds = (table.vgs[16] + table.vgs[17]) / 2, (table.vds[4] + table.vds[5]) / 2
    assert table.lookup("id", 0.7, vgs, vds, 0.4) == pytest.approx(math.sqrt(first * second), rel=1e-9)


def test_lookup_takes_arrays(table):
    values = table.lookup("vdsat", 0.5, table.vgs, 0.9)
    assert values.shape == table.vgs.shape
    assert np.all(np.diff(values[20:]) > 0)


def test_drain_current_rises_with_vgs_and_vds_not_swapped(table):
    current = table.data["id"][0, 0, 0, 0]
    assert current[-1, -1] > 1e-4
    assert current[-1, 8] < current[-1, 30]
    # a strong gate with 0.3 V of drain is in triode, far below saturation at 1.8 V
    assert current[1, -1] < 0.8 * current[-1, -1]
    assert np.all(current[0, :] < 1e-6 * current[-1, -1])


def test_body_effect_lowers_current(table):
    assert table.lookup("id", 0.5, 0.6, 0.9, 0.4) < table.lookup("id", 0.5, 0.6, 0.9, 0.0)
    assert table.lookup("vth", 0.5, 0.6, 0.9, 0.4) > table.lookup("vth", 0.5, 0.6, 0.9, 0.0)


@pytest.mark.parametrize("point, axis", [
    ({"l": 0.4999}, "L"), ({"l": 1.0001}, "L"),
    ({"vgs": -0.0001}, "VGS"), ({"vgs": 1.8001}, "VGS"),
    ({"vds": 1.8001}, "VDS"), ({"vds": -0.0001}, "VDS"), ({"vsb": 0.4001}, "VSB"), ({"vsb": -0.0001}, "VSB"),
    ({"temp": 27.001}, "temperature"), ({"temp": 26.999}, "temperature"),
])
def test_lookup_outside_the_grid_fails(table, point, axis):
    arguments = {"l": 0.5, "vgs": 0.8, "vds": 0.9, "vsb": 0.0, "temp": 27.0} | point
    with pytest.raises(LutError, match=f"{axis} .* is outside the table"):
        table.lookup("id", **arguments)


def test_lookup_at_the_grid_edges(table):
    assert table.lookup("id", 1.0, 1.8, 1.8, 0.4) > 0
    assert table.lookup("id", 0.5, 0.0, 0.0, 0.0) == pytest.approx(0, abs=1e-12)


def test_unknown_corner_and_quantity_fail(table):
    with pytest.raises(LutError, match="corner 'ss' is not in the table"):
        table.lookup("id", 0.5, 0.8, 0.9, corner="ss")
    with pytest.raises(LutError, match="unknown quantity 'gain'"):
        table.lookup("gain", 0.5, 0.8, 0.9)


def test_current_density_uses_the_table_width(table):
    current = table.lookup("id", 0.5, 0.9, 0.9)
    assert table.lookup("id_w", 0.5, 0.9, 0.9) == pytest.approx(current / 4.0, rel=1e-12)


def test_transit_frequency(table):
    gm, cgg = table.lookup("gm", 0.5, 0.9, 0.9), table.lookup("cgg", 0.5, 0.9, 0.9)
    assert table.lookup("ft", 0.5, 0.9, 0.9) == pytest.approx(gm / cgg / (2 * math.pi), rel=1e-12)


# lookups by inversion level

def test_gmid_lookup_against_a_hand_calculation(table):
    # two neighbouring table points in moderate inversion, read by hand
    vds_index, low, high = 3, 14, 15
    gm = table.data["gm"][0, 0, 0, 0, vds_index].astype(float)
    current = table.data["id"][0, 0, 0, 0, vds_index].astype(float)
    gmid_low, gmid_high = gm[low] / current[low], gm[high] / current[high]
    assert gmid_low > gmid_high
    target = 0.3 * gmid_low + 0.7 * gmid_high
    fraction = math.log(gmid_low / target) / math.log(gmid_low / gmid_high)
    vgs_by_hand = table.vgs[low] + fraction * (table.vgs[high] - table.vgs[low])
    density = current / 4.0
    by_hand = density[low] * (density[high] / density[low]) ** fraction

    vds = table.vds[vds_index]
    assert table.lookup_gmid("vgs", target, 0.5, vds) == pytest.approx(vgs_by_hand, rel=1e-9)
    assert table.lookup_gmid("id_w", target, 0.5, vds) == pytest.approx(by_hand, rel=1e-9)
    assert table.lookup_gmid("gm_id", target, 0.5, vds) == pytest.approx(target, rel=1e-9)


def test_weak_inversion_slope_is_physical(table):
    # gm/ID in weak inversion is 1/(n UT) with n between 1 and 1.6, which a doubled gm or ID would break
    peak = max(table.lookup("gm_id", 1.0, table.vgs, 0.9))
    assert 1 / (1.6 * THERMAL_VOLTAGE_27C) < peak < 1 / THERMAL_VOLTAGE_27C


def test_gmid_lookup_rises_with_current(table):
    densities = [table.lookup_gmid("id_w", g, 0.5, 0.9) for g in (20, 15, 10, 5)]
    assert densities == sorted(densities)
    assert table.lookup_gmid("vdsat", 5, 0.5, 0.9) > table.lookup_gmid("vdsat", 20, 0.5, 0.9)


def test_gmid_between_lengths(table):
    short, long = (table.lookup_gmid("gm_gds", 12, l, 0.9) for l in (0.5, 0.7))
    assert long > short
    assert min(short, long) < table.lookup_gmid("gm_gds", 12, 0.6, 0.9) < max(short, long)


def test_no_interpolation_across_a_model_card_edge(table):
    assert table.lookup("id", 1.0, 0.8, 0.9) > table.lookup("id", 0.7, 0.8, 0.9) * 0.5
    with pytest.raises(LutError, match="L 0.85 um lies between 0.7 and 1 um, which are on two model cards"):
        table.lookup("id", 0.85, 0.8, 0.9)
    with pytest.raises(LutError, match="two model cards"):
        table.lookup("id", 0.9999, 0.8, 0.9)
    with pytest.raises(LutError, match="two model cards"):
        table.lookup_gmid("id_w", 10, 0.7001, 0.9)


def test_gmid_out_of_reach_fails(table):
    with pytest.raises(LutError, match="above the greatest"):
        table.lookup_gmid("id_w", 45, 0.5, 0.9)
    with pytest.raises(LutError, match="below the least"):
        table.lookup_gmid("id_w", 0.5, 0.5, 0.9)
    with pytest.raises(LutError, match="not a positive number"):
        table.lookup_gmid("id_w", -5, 0.5, 0.9)
    with pytest.raises(LutError, match="L 2 is outside"):
        table.lookup_gmid("id_w", 10, 2.0, 0.9)


def _synthetic(gm_id):
    # five VGS points, one of everything else, with the given gm/ID curve
    current = np.array([1.0, 2.0, 4.0, 8.0, 16.0]) * 1e-6
    shape = (1, 1, 1, 1, 1, 5)
    arrays = {"corner": np.array(["tt"]), "temp": np.array([27.0]), "l": np.array([1.0]), "card": np.array(["one"]),
              "vsb": np.array([0.0]), "vds": np.array([0.9]), "vgs": np.linspace(0.0, 1.0, 5)}
    for quantity in lut.QUANTITIES:
        arrays[quantity] = np.ones(shape)
    arrays["id"] = current.reshape(shape)
    arrays["gm"] = (current * np.array(gm_id)).reshape(shape)
    return Lut(Path("synthetic"), arrays, {"device": "synthetic", "width_um": 1.0, "polarity": "n"})


@pytest.mark.parametrize("curve, start", [
    ([10.0, 30.0, 20.0, 10.0, 5.0], 0.5),
    ([5.0, 10.0, 30.0, 20.0, 10.0], 0.75),
])
def test_gmid_lookup_takes_the_strong_side_of_the_peak(curve, start):
    # gm/ID 15 is crossed on both sides of the peak; only the side above it in VGS is wanted
    vgs = start + 0.25 * math.log(20 / 15) / math.log(20 / 10)
    assert _synthetic(curve).lookup_gmid("vgs", 15.0, 1.0, 0.9) == pytest.approx(vgs)


def test_gmid_lookup_at_the_peak():
    assert _synthetic([10.0, 30.0, 20.0, 10.0, 5.0]).lookup_gmid("vgs", 30.0, 1.0, 0.9) == pytest.approx(0.25)
    with pytest.raises(LutError, match="above the greatest, 30"):
        _synthetic([10.0, 30.0, 20.0, 10.0, 5.0]).lookup_gmid("vgs", 30.001, 1.0, 0.9)


# loading

def test_load_by_name(tmp_path):
    (tmp_path / "nfet_01v8_lvt.npz").write_bytes(FIXTURE.read_bytes())
    assert Lut.load("nfet_01v8_lvt", tmp_path).device == NFET
    assert Lut.load("sky130_fd_pr__nfet_01v8_lvt", tmp_path).device == NFET


def test_load_missing_table(tmp_path):
    with pytest.raises(LutError, match="no table at .*dhora lut build"):
        Lut.load("pfet_01v8_lvt", tmp_path)


def test_load_garbled_table(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"\x93NUMPY garbage" * 10)
    with pytest.raises(LutError, match="cannot be read"):
        Lut.load(path)


def test_load_truncated_table(tmp_path):
    path = tmp_path / "cut.npz"
    path.write_bytes(FIXTURE.read_bytes()[:20000])
    with pytest.raises(LutError, match="cannot be read"):
        Lut.load(path)


def test_load_table_without_a_quantity(tmp_path):
    arrays = _arrays()
    del arrays["cgd"]
    with pytest.raises(LutError, match="has no cgd"):
        Lut.load(_save(tmp_path / "short.npz", arrays))


def test_load_table_of_the_wrong_shape(tmp_path):
    arrays = _arrays()
    arrays["gm"] = arrays["gm"][..., :-1]
    with pytest.raises(LutError, match="gm has shape"):
        Lut.load(_save(tmp_path / "shape.npz", arrays))


def test_load_table_with_a_nan(tmp_path):
    arrays = _arrays()
    arrays["gds"] = arrays["gds"].copy()
    arrays["gds"][0, 0, 0, 0, 2, 2] = np.nan
    with pytest.raises(LutError, match="gds holds a value that is not finite"):
        Lut.load(_save(tmp_path / "nan.npz", arrays))


def test_load_table_of_another_format(tmp_path):
    arrays = _arrays()
    meta = json.loads(str(arrays["meta"]))
    meta["format"] = 99
    arrays["meta"] = np.array(json.dumps(meta))
    with pytest.raises(LutError, match="format 99"):
        Lut.load(_save(tmp_path / "format.npz", arrays))


@pytest.mark.parametrize("behaviour, message", [
    (None, "its metadata has no ngbehavior"),
    ("kia", "swept with ngbehavior=kia, where dhora runs ngspice with ngbehavior=hsa"),
    ("", "swept with ngbehavior=, where"),
])
def test_load_table_of_another_ngspice_behaviour(tmp_path, behaviour, message):
    arrays = _arrays()
    meta = json.loads(str(arrays["meta"]))
    if behaviour is None:
        del meta["ngbehavior"]
    else:
        meta["ngbehavior"] = behaviour
    arrays["meta"] = np.array(json.dumps(meta))
    with pytest.raises(LutError, match=message):
        Lut.load(_save(tmp_path / "behaviour.npz", arrays))


def test_load_table_without_model_cards(tmp_path):
    arrays = _arrays()
    arrays["card"] = arrays["card"][:2]
    with pytest.raises(LutError, match="2 model cards for 3 lengths"):
        Lut.load(_save(tmp_path / "cards.npz", arrays))
    del arrays["card"]
    with pytest.raises(LutError, match="has no card"):
        Lut.load(_save(tmp_path / "nocards.npz", arrays))


def test_load_table_with_a_falling_axis(tmp_path):
    arrays = _arrays()
    arrays["l"] = arrays["l"][::-1].copy()
    with pytest.raises(LutError, match="axis l is not a rising"):
        Lut.load(_save(tmp_path / "axis.npz", arrays))


# the starter kit's layout

def test_export_mat_layout(table, tmp_path):
    from scipy.io import loadmat

    path = table.export_mat(tmp_path / "nch.mat")
    struct = loadmat(path)["nfet_01v8_lvt"][0, 0]
    assert struct["ID"].shape == (3, 37, 7, 2)
    assert float(struct["W"].squeeze()) == 4.0
    assert float(struct["ID"][2, 20, 3, 1]) == pytest.approx(float(table.data["id"][0, 0, 2, 1, 3, 20]), rel=1e-6)
    assert float(struct["TEMP"].squeeze()) == pytest.approx(300.15)


def test_export_mat_of_a_missing_temperature_fails(table, tmp_path):
    with pytest.raises(LutError, match="no temperature 85"):
        table.export_mat(tmp_path / "hot.mat", temp=85)


def test_export_mat_opens_in_pygmid(table, tmp_path):
    from pygmid import Lookup

    lookup = Lookup(str(table.export_mat(tmp_path / "nch.mat")))
    for quantity, name in (("id", "ID"), ("gm", "GM"), ("gds", "GDS"), ("cgg", "CGG")):
        ours = table.lookup(quantity, 1.0, 0.8, 0.9, 0.4)
        assert float(lookup.look_up(name, L=1.0, VGS=0.8, VDS=0.9, VSB=0.4)) == pytest.approx(ours, rel=1e-6)
    ours = table.lookup("id_w", 0.5, 0.7, 0.9)
    assert float(lookup.look_up("ID_W", L=0.5, VGS=0.7, VDS=0.9, VSB=0.0)) == pytest.approx(ours, rel=1e-6)


# input checks, before any run

def test_plan_default_grid_is_inside_the_bins():
    plans, corners, temps, library = lut.plan(list(lut.SWEEPS), ["tt", "ss", "ff", "sf", "fs"], [-40, 27, 85])
    assert [p.device for p in plans] == list(lut.SWEEPS)
    native = plans[2]
    assert native.lengths == (0.5, 0.595, 0.6, 0.7, 0.8, 0.9)
    assert native.cards[1] != native.cards[2]
    for item in plans:
        assert set(lut.SWEEPS[item.device].lengths) <= set(item.lengths)
        for low, high, low_card, high_card in zip(item.lengths, item.lengths[1:], item.cards, item.cards[1:]):
            assert low_card == high_card or round(high - low, 3) == 0.005
    assert [p.width for p in plans] == [4.0, 4.0, 3.0]
    assert temps == (-40.0, 27.0, 85.0)
    assert library.name == "sky130.lib.spice" and "combined" in str(library)


def test_plan_refuses_an_unknown_device():
    with pytest.raises(LutError, match="unknown device 'nfet_09v9'"):
        lut.plan(["nfet_09v9"], ["tt"], [27])


def test_plan_refuses_a_length_outside_the_bins():
    with pytest.raises(LutError) as error:
        lut.plan(["nfet_03v3_nvt"], ["tt"], [27], lengths=[0.45])
    assert "nfet_03v3_nvt" in str(error.value) and "L 0.45 um" in str(error.value)
    assert "L from 0.5 to below 0.908 um" in str(error.value)


@pytest.mark.parametrize("length, refused", [(0.495, True), (0.5, False), (0.905, False), (0.91, True)])
def test_plan_native_lengths_at_the_bin_ends(length, refused):
    if refused:
        with pytest.raises(LutError, match=f"L {length:g} um is in no model bin"):
            lut.plan(["nfet_03v3_nvt"], ["tt"], [27], lengths=[length])
    else:
        plans, _, _, _ = lut.plan(["nfet_03v3_nvt"], ["tt"], [27], lengths=[length])
        assert plans[0].lengths == (length,)


@pytest.mark.parametrize("vsb, refused", [(-0.005, True), (0.0, False), (1.8, False), (1.805, True)])
def test_plan_body_bias_range(vsb, refused):
    if refused:
        with pytest.raises(LutError, match="VSB must lie from 0 to 1.8 V"):
            lut.plan(["nfet_01v8_lvt"], ["tt"], [27], vsb=[vsb])
    else:
        assert lut.plan(["nfet_01v8_lvt"], ["tt"], [27], vsb=[vsb])[0][0].vsb == (vsb,)


def test_plan_refuses_a_width_under_the_bins(monkeypatch):
    monkeypatch.setitem(FINGER_WIDTH, NFET, 0.36)
    with pytest.raises(LutError, match=r"W 0.36 um .* W from 0.42"):
        lut.plan(["nfet_01v8_lvt"], ["tt"], [27])


def test_plan_refuses_a_length_off_the_layout_grid():
    with pytest.raises(LutError, match="not on the 0.005 um layout grid"):
        lut.plan(["nfet_01v8_lvt"], ["tt"], [27], lengths=[0.5002])


@pytest.mark.parametrize("corners, message", [
    ([], "list of corners is empty"), ("", "list of corners is empty"),
    (["tt", "tt"], "repeats"), (["xx"], "corner 'xx' is not a process corner"),
    (["tt_mm"], "corner 'tt_mm' is not a process corner"),
])
def test_plan_refuses_bad_corners(corners, message):
    with pytest.raises(LutError, match=message):
        lut.plan(["nfet_01v8_lvt"], corners, [27])


@pytest.mark.parametrize("temps, message", [
    ([], "list of temperatures is empty"), (["hot"], "'hot' is not a number"),
    ([27, 27], "repeats"), (["nan"], "not a finite number"),
])
def test_plan_refuses_bad_temperatures(temps, message):
    with pytest.raises(LutError, match=message):
        lut.plan(["nfet_01v8_lvt"], ["tt"], temps)


def test_plan_refuses_a_made_up_kit():
    with pytest.raises(LutError, match="kit 'nokit' is not supported"):
        lut.plan(["nfet_01v8_lvt"], ["tt"], [27], kit_name="nokit")


def test_plan_refuses_a_missing_model_file(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LutError, match="sky130.lib.spice is missing"):
        lut.plan(["nfet_01v8_lvt"], ["tt"], [27])


def test_grid_step_must_divide_the_sweep():
    with pytest.raises(LutError, match="VDS step 0.07 V does not divide"):
        lut.Grid(vds_step=0.07).check()


def test_deck_sweeps_pmos_in_its_own_polarity():
    plans, corners, temps, library = lut.plan(["pfet_01v8_lvt", "nfet_03v3_nvt"], ["tt"], [27], lengths=[0.5],
                                              vsb=[0.4])
    text = lut.deck(plans, "tt", temps, library, lut.Grid())
    assert "egp gp 0 g 0 -1" in text and "edp dp 0 d 0 -1" in text
    assert "xd0l0b0 dp gp 0 bd0l0b0 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5" in text
    assert "vbd0l0b0 bd0l0b0 0 0.4" in text
    assert "xd1l0b0 d g1 0 bd1l0b0 sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5" in text
    assert "vbd1l0b0 bd1l0b0 0 -0.4" in text
    assert "vo1 o1 0 -0.3" in text
    assert text.count("dc vgs 0 1.8 0.025 vds 0 1.8 0.05") == 1


def test_bad_jobs_fail(tmp_path):
    for jobs in (0, 1.5, True):
        with pytest.raises(LutError, match="jobs"):
            lut.build(["nfet_01v8_lvt"], ["tt"], [27], out=tmp_path, jobs=jobs)



def test_plan_keeps_one_card_a_length():
    plans, _, _, _ = lut.plan(["nfet_01v8_lvt"], ["tt"], [27], lengths=[0.5, 1.0])
    with pytest.raises(LutError, match="2 model cards for 1 lengths"):
        dataclasses.replace(plans[0], lengths=(0.5,))
