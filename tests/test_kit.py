import pytest

from dhora import kit
from dhora.kit import KitError


def fake_kit(tmp_path, monkeypatch, fet_models=None, bjt_models=None):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    if fet_models is not None:
        (folder / "models_fet.spice").write_text(fet_models)
    if bjt_models is not None:
        (folder / "models_bjt.spice").write_text(bjt_models)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    return folder


def card(name, lmin, lmax, wmin, wmax):
    return (f".model {name} nmos\n+ level = 54 lmin = {lmin} lmax = {lmax} rdwmin = 0\n"
            f"+ wmin = {wmin}\n+ wmax = {wmax} version = 4.5\n")


def subckt(device, *cards):
    return f".subckt sky130_fd_pr__{device} d g s b mult=1\n" + "".join(cards) + f".ends sky130_fd_pr__{device}\n"


# bins of the installed kit

def test_nvt_lengths_from_kit():
    bins = kit.device_bins("nfet_03v3_nvt")
    assert bins.device == "sky130_fd_pr__nfet_03v3_nvt"
    assert bins.l_least == pytest.approx(0.5)
    assert bins.l_greatest == pytest.approx(0.908)
    assert bins.lengths == ((0.5, 0.6), (0.6, 0.908))


def test_lvt_widths_from_kit():
    nfet = kit.device_bins("sky130_fd_pr__nfet_01v8_lvt")
    pfet = kit.device_bins("pfet_01v8_lvt")
    assert nfet.w_least == pytest.approx(0.42)
    assert nfet.l_least == pytest.approx(0.15)
    assert pfet.l_least == pytest.approx(0.35)
    assert len(nfet.bins) == len(nfet.lengths) * len(nfet.widths)


# the cards are those that ngspice 45 shows for these sizes with ngbehavior=hsa
@pytest.mark.parametrize("device, w, l, card", [
    ("nfet_03v3_nvt", 1.0, 0.5, ("ntvnative_model.4", 0.5, 0.6, 1.0, 4.0)),
    ("nfet_03v3_nvt", 1.0, 0.905, ("ntvnative_model.3", 0.6, 0.908, 1.0, 4.0)),
    ("nfet_03v3_nvt", 0.42, 0.6, ("ntvnative_model.7", 0.6, 0.908, 0.42, 0.7)),
    ("nfet_01v8_lvt", 0.42, 1.0, ("nlowvt_model.36", 1.0, 2.0, 0.42, 1.0)),
    ("nfet_01v8_lvt", 5.0, 0.15, ("nlowvt_model.16", 0.15, 0.18, 5.0, 7.0)),
    ("nfet_01v8_lvt", 1009.995, 20.195, ("nlowvt_model.1", 8.0, 20.2, 7.0, 1010.0)),
    ("pfet_01v8_lvt", 80.0, 0.35, ("plowvt_model.7", 0.35, 0.5, 7.0, 1010.0)),
])
def test_size_inside_bins(device, w, l, card):
    found = kit.check_size(device, w, l)
    assert (found.model, found.l_min, found.l_max, found.w_min, found.w_max) == card


@pytest.mark.parametrize("device, w, l", [
    ("nfet_03v3_nvt", 1.0, 0.495),
    ("nfet_03v3_nvt", 1.0, 0.908),
    ("nfet_03v3_nvt", 0.415, 0.6),
    ("nfet_01v8_lvt", 0.415, 1.0),
    ("nfet_01v8_lvt", 5.0, 0.145),
    ("nfet_01v8_lvt", 1010.0, 1.0),
    ("nfet_01v8_lvt", 5.0, 20.2),
    ("pfet_01v8_lvt", 80.0, 0.345),
])
def test_size_outside_bins(device, w, l):
    with pytest.raises(KitError) as refusal:
        kit.check_size(device, w, l)
    message = str(refusal.value)
    assert f"sky130_fd_pr__{device}" in message
    assert f"L {l:g} um" in message
    assert "in no model bin" in message


def test_refusal_names_range():
    with pytest.raises(KitError, match=r"L from 0\.5 to below 0\.908 um and W from 0\.42 to below 101 um"):
        kit.check_size("nfet_03v3_nvt", 1.0, 0.908)


def test_finger_width_is_checked():
    found = kit.check_size("nfet_01v8_lvt", 0.84, 1.0, fingers=2)
    assert (found.model, found.l_min, found.l_max, found.w_min, found.w_max) == ("nlowvt_model.36", 1.0, 2.0, 0.42, 1.0)

    # 0.84 um in all would take the same bin, so 1.2 um is split as well, which alone takes the next
    split = kit.check_size("nfet_01v8_lvt", 1.2, 1.0, fingers=2)
    whole = kit.check_size("nfet_01v8_lvt", 1.2, 1.0)
    assert (split.model, split.w_min, split.w_max) == ("nlowvt_model.36", 0.42, 1.0)
    assert (whole.model, whole.w_min, whole.w_max) == ("nlowvt_model.28", 1.0, 3.0)

    with pytest.raises(KitError, match="W 0.4 um"):
        kit.check_size("nfet_01v8_lvt", 0.8, 1.0, fingers=2)


@pytest.mark.parametrize("w, l, fingers", [(0.0, 1.0, 1), (1.0, -1.0, 1), (float("nan"), 1.0, 1), (1.0, 1.0, 0)])
def test_no_device_size(w, l, fingers):
    with pytest.raises(KitError, match="not a device size"):
        kit.check_size("nfet_01v8_lvt", w, l, fingers=fingers)


def test_pnp_sizes_from_kit():
    assert kit.fixed_sizes("pnp_05v5") == {"W0p68L0p68": (0.68, 0.68), "W3p40L3p40": (3.4, 3.4)}


# bins of a made-up model file

def test_bins_follow_model_file(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, fet_models=subckt(
        "nfet_03v3_nvt",
        card("ntvnative_model.1", "1E-6", "2E-6", "1E-6", "3E-6"),
    ))
    bins = kit.device_bins("nfet_03v3_nvt")
    assert (bins.l_least, bins.l_greatest, bins.w_least, bins.w_greatest) == (1.0, 2.0, 1.0, 3.0)
    assert kit.check_size("nfet_03v3_nvt", 1.0, 1.0).model == "ntvnative_model.1"
    with pytest.raises(KitError):
        kit.check_size("nfet_03v3_nvt", 1.0, 0.6)


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_either_order(tmp_path, monkeypatch, order):
    cards = [card("m.1", "1E-6", "2E-6", "1E-6", "3E-6"), card("m.2", "5E-7", "1E-6", "4E-7", "1E-6"),
             card("m.3", "2E-6", "8E-6", "3E-6", "9E-6")]
    fake_kit(tmp_path, monkeypatch, fet_models=subckt("nfet_01v8_lvt", *cards[::order]))
    bins = kit.device_bins("nfet_01v8_lvt")
    assert (bins.l_least, bins.l_greatest) == (0.5, 8.0)
    assert (bins.w_least, bins.w_greatest) == (0.4, 9.0)
    assert bins.lengths == ((0.5, 1.0), (1.0, 2.0), (2.0, 8.0))


def test_cards_outside_subckt_are_not_bins(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, fet_models=card("loose.1", "1E-6", "2E-6", "1E-6", "3E-6")
             + subckt("nfet_01v8_lvt", card("m.1", "1E-6", "2E-6", "1E-6", "3E-6")))
    assert [b.model for b in kit.device_bins("nfet_01v8_lvt").bins] == ["m.1"]


@pytest.mark.parametrize("text, message", [
    (".model m.1 nmos\n+ lmin = 1E-6 lmax = 2E-6 wmin = 1E-6\n", "has no wmax"),
    (".model m.1 nmos\n+ lmin = 1E-6 lmax = two wmin = 1E-6 wmax = 3E-6\n", "not a number"),
    (".model m.1 nmos\n+ lmin = 2E-6 lmax = 1E-6 wmin = 1E-6 wmax = 3E-6\n", "empty bin"),
    (".model m.1 nmos\n+ lmin = -1E-6 lmax = 1E-6 wmin = 1E-6 wmax = 3E-6\n", "lmin"),
])
def test_garbled_card_fails(tmp_path, monkeypatch, text, message):
    fake_kit(tmp_path, monkeypatch, fet_models=subckt("nfet_01v8_lvt", text))
    with pytest.raises(KitError, match=message):
        kit.device_bins("nfet_01v8_lvt")


def test_device_without_bins_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, fet_models=subckt("nfet_01v8_lvt", ".model m.1 nmos\n+ level = 54\n"))
    with pytest.raises(KitError, match="sky130_fd_pr__nfet_01v8_lvt has no binned model cards"):
        kit.device_bins("nfet_01v8_lvt")
    with pytest.raises(KitError, match="sky130_fd_pr__nfet_05v0_nvt has no binned model cards"):
        kit.check_size("nfet_05v0_nvt", 1.0, 1.0)


def test_changed_file_is_read_again(tmp_path, monkeypatch):
    folder = fake_kit(tmp_path, monkeypatch, fet_models=subckt("nfet_01v8_lvt", card("m.1", "1E-6", "2E-6", "1E-6", "3E-6")))
    kit.device_bins("nfet_01v8_lvt")
    hits = kit._fet_bins.cache_info().hits
    kit.device_bins("nfet_01v8_lvt")
    assert kit._fet_bins.cache_info().hits == hits + 1

    (folder / "models_fet.spice").write_text(subckt("nfet_01v8_lvt", card("m.1", "1E-6", "4E-6", "1E-6", "3E-6")))
    assert kit.device_bins("nfet_01v8_lvt").l_greatest == 4.0


def test_fixed_sizes_follow_model_file(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, bjt_models=(
        ".subckt sky130_fd_pr__pnp_05v5_W1p20L2p50 c b e mult=1\n.ends\n"
        ".subckt sky130_fd_pr__npn_05v5_W1p00L1p00 c b e s mult=1\n.ends\n"))
    assert kit.fixed_sizes("pnp_05v5") == {"W1p20L2p50": (1.2, 2.5)}
    with pytest.raises(KitError, match="no fixed-size subcircuit"):
        kit.fixed_sizes("pnp_11v0")


# kit location

def test_nokit_fails(monkeypatch):
    with pytest.raises(KitError, match="'nokit' is not supported"):
        kit.device_bins("nfet_01v8_lvt", kit="nokit")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="'nokit' is not supported"):
        kit.check_size("nfet_01v8_lvt", 1.0, 1.0)
    with pytest.raises(KitError, match="'nokit' is not supported"):
        kit.fixed_sizes("pnp_05v5")


def test_missing_model_file_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(KitError, match=r"models_fet\.spice is missing"):
        kit.device_bins("nfet_01v8_lvt")
    with pytest.raises(KitError, match=r"models_bjt\.spice is missing"):
        kit.fixed_sizes("pnp_05v5")


def test_missing_kit_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="does not exist"):
        kit.device_bins("nfet_01v8_lvt")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.device_bins("nfet_01v8_lvt")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.model_library()


# layer map

def layer_file(root, entries):
    path = root / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    path.parent.mkdir(parents=True)
    if isinstance(entries, bytes):
        path.write_bytes(entries)
    else:
        path.write_text("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>\n"
                        + "".join(f" <properties>\n  <name>{name} - {number}</name>\n </properties>\n"
                                  for name, number in entries)
                        + "</layer-properties>\n")
    return path


def test_layers_of_the_installed_kit():
    assert kit.layer("met1") == (68, 20)
    assert kit.layer("met1.pin") == (68, 16)
    with pytest.raises(KitError, match="'met9' is not in the kit's layer map"):
        kit.layer("met9")


def test_layer_follows_pdk_root(tmp_path, monkeypatch):
    first, second = tmp_path / "first", tmp_path / "second"
    layer_file(first, [("met1.drawing", "68/20"), ("poly.drawing", "66/20")])
    layer_file(second, [("met1.drawing", "70/21"), ("poly.drawing", "66/20")])
    monkeypatch.delenv("PDK", raising=False)
    for root, expected in ((first, (68, 20)), (second, (70, 21)), (first, (68, 20))):
        monkeypatch.setenv("PDK_ROOT", str(root))
        assert kit.layer("met1") == expected


def test_changed_layer_file_is_read_again(tmp_path, monkeypatch):
    path = layer_file(tmp_path, [("met1.drawing", "68/20")])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    assert kit.layer("met1") == (68, 20)
    path.write_text(path.read_text().replace("68/20", "68/120"))
    assert kit.layer("met1") == (68, 120)


@pytest.mark.parametrize("entries", [
    [],
    b"",
    b"\x89PNG\r\n\x1a\n\xff\xfe garbled",
    [("met1.drawing", "68-20")],
])
def test_garbled_or_empty_layer_file_fails(tmp_path, monkeypatch, entries):
    layer_file(tmp_path, entries)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(KitError, match="sky130A.lyp: no layer found"):
        kit.layer("met1")


def test_missing_layer_file_fails(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(KitError, match=r"sky130A\.lyp is missing"):
        kit.layer("met1")
