import ast
import io
import re
import tokenize
from collections import defaultdict
from pathlib import Path

import pytest

from dhora import kit
from dhora.kit import KitError
from dhora.layout import rules
from dhora.layout.rules import DeckError, deck_values

RULE = r"[a-z][a-z0-9]*\.\d+[a-z0-9_]*"
RULE_LIST = re.compile(rf"^(?P<rules>{RULE}(?:, {RULE})*)(?P<rest>,.*)?$")

# Values of the project that are deliberately not the deck's, by (constant, rule), with the
# deck's value, whether the project's value must exceed it, and the reason.
DIFFERS = {
    ("CAPM_M3_SPACE", "capm.11"): (500, True, "Magic keeps unrelated met3 1.34 um from the capm edge, "
                                              "and the MIM generator meets the stricter of the two"),
    ("WIDE_METAL", "m1.3ab"): (280, False, "the width from which the rule applies, not its spacing"),
    ("WIDE_METAL", "m2.3ab"): (280, False, "the width from which the rule applies, not its spacing"),
}


def rule_values(source: str) -> dict[str, tuple[int, tuple[str, ...] | None]]:
    """Each literal rule value of a rules module with the deck rules of its comment, or None for magic.

    Values computed from other names are left out. Any other form of a value or its comment
    raises ValueError, so that no value goes unchecked.
    """
    comments = {token.start[0]: token.string[1:].strip()
                for token in tokenize.generate_tokens(io.StringIO(source).readline) if token.type == tokenize.COMMENT}
    values = {}
    seen = set()
    for node in ast.parse(source).body:
        if not isinstance(node, ast.Assign):
            continue
        if len(node.targets) != 1 or not isinstance(node.targets[0], ast.Name):
            raise ValueError(f"line {node.lineno}: set one name at a time")
        name = node.targets[0].id
        if name.startswith("_"):
            continue
        if name in seen:
            raise ValueError(f"{name} is set twice")
        seen.add(name)
        if any(isinstance(part, ast.Name) for part in ast.walk(node.value)):
            continue
        if not isinstance(node.value, ast.Constant):
            raise ValueError(f"{name} must be a plain number or computed from other values")
        if isinstance(node.value.value, str):
            continue
        if type(node.value.value) is not int:
            raise ValueError(f"{name} = {node.value.value!r} is not a whole number of nm")

        comment = comments.get(node.end_lineno, "")
        if comment.startswith("magic"):
            values[name] = (node.value.value, None)
            continue
        match = RULE_LIST.match(comment)
        if not match:
            raise ValueError(f"{name}: comment {comment!r} lists no deck rules and does not begin with 'magic'")
        if re.search(RULE, match["rest"] or ""):
            raise ValueError(f"{name}: every rule of comment {comment!r} must lead it, separated by commas")
        values[name] = (node.value.value, tuple(match["rules"].split(", ")))
    return values


def compare(values, deck, differs) -> list[str]:
    """Every disagreement between rule values and the deck's, apart from the listed differences."""
    problems = []
    pairs = set()
    owners = defaultdict(list)
    for name, (value, named) in sorted(values.items()):
        for rule in named or ():
            pairs.add((name, rule))
            if (name, rule) not in differs:
                owners[rule].append(name)
            expected, unit = deck[rule]
            if unit != ("nm2" if name.endswith("AREA") else "nm"):
                problems.append(f"{name} and {rule} ({unit}) are not the same kind of value")
            elif (name, rule) in differs:
                listed, stricter, _ = differs[(name, rule)]
                if expected != listed:
                    problems.append(f"{rule} is {expected} in the deck, not the {listed} listed for {name}")
                if value == expected:
                    problems.append(f"{name} equals {rule} now, so it must leave the list of differences")
                if stricter and value < expected:
                    problems.append(f"{name} = {value} is looser than {rule} ({expected})")
            elif value != expected:
                problems.append(f"{name} = {value} but {rule} is {expected} in the deck")

    for rule, names in sorted(owners.items()):
        if len(names) > 1:
            problems.append(f"{rule} is given by {', '.join(names)}")
    for name, rule in sorted(set(differs) - pairs):
        problems.append(f"{name}, {rule} is listed as a difference, but {name} does not name {rule}")
    return problems


def project_values():
    return rule_values(Path(rules.__file__).read_text(encoding="utf-8"))


# the project's values against the kit

def test_rule_values_match_the_deck():
    values = project_values()
    named = {rule for _, rules_of in values.values() for rule in rules_of or ()}
    assert len(named) > 40
    assert compare(values, deck_values(named), DIFFERS) == []


def test_magic_values_are_marked():
    values = project_values()
    assert values["POLY_ENDCAP"] == (130, None)
    assert values["CAPM_VIA2_SPACE"] == (100, None)
    assert values["METAL_SPACE"] == (140, ("m1.2", "m2.2"))


def test_wide_metal_matches_the_deck_sizing():
    text = kit.kit_file(rules.DECK).read_text(encoding="utf-8")
    for layer in ("m1", "m2"):
        match = re.search(rf"^huge_{layer} = {layer}\.sized\(-(\d+\.\d+)\)\.sized\((\d+\.\d+)\)", text, re.MULTILINE)
        assert match, f"no wide {layer} in the deck"
        assert match[1] == match[2]
        assert round(2 * float(match[1]) * 1000) == rules.WIDE_METAL


def test_rule_missing_from_the_kit_deck():
    with pytest.raises(DeckError, match="poly.7 is not in the deck"):
        deck_values(["m1.2", "poly.7"])


def test_deck_of_another_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        deck_values(["m1.2"])


def test_deck_file_missing(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(KitError, match="missing"):
        deck_values(["m1.2"])


# deck reader

DECK = """\
m1.width(0.14, euclidian).output("m1.1", "m1.1 : min. m1 width : 0.14um")
non_huge_m1.space(0.14, euclidian).output("m1.2", "m1.2 : min. m1 spacing : 0.14um")
(huge_m1.separation(non_huge_m1, 0.28, euclidian) + huge_m1.space(0.28, euclidian)).output("m1.3ab", "m1.3ab : min. 3um.m1 spacing m1 : 0.28um")
m1.with_area(0..0.083).output("m1.6", "m1.6 : min. m1 area : 0.083um²")
m1.edges.enclosing(rectVIA.drc(width == 0.15), 0.055, euclidian).output("via.4a", "via.4a : min. m1 enclosure of 0.15um via : 0.055um")
  via2_interact.output("via.5a", "via.5a : min. m1 enclosure of 0.15um via of 2 adjacent edges : 0.085um")
  m2.enclosing(via_inside_periphery, 0.045, euclidian).output("m2.4_b", "m2.4_B : min. m2 enclosure of via inside areaid:core : 0.045um")
rectLICON.non_rectangles.output("licon.1", "licon.1 : licon should be rectangle")
licon_peri.and(difftap).and(npc).output('licon.4_a', "licon.4_a:  licon on diff in periphery can't overlap npc")
# capm.and(m3).enclosing(m3, 0.2, euclidian).output("capm.3", "capm.3 : min. capm and m3 enclosure of m3 : 0.2um")
m3.enclosing(capm, 0.14, euclidian).output("capm.3", "capm.3 : min. m3 enclosure of capm : 0.14um")
  not_sram_nsdm.not(areaid_ce).space(0.38, euclidian).output("nsdm.1", "nsdm.1 : min. nsdm spacing in periphery : 0.38um")
  nsdm.not(areaid_ce).space(0.38, euclidian).output("nsdm.1", "nsdm.1 : min. nsdm spacing in periphery : 0.38um")
"""


def test_deck_values_of_every_form():
    values = deck_values(["m1.1", "m1.2", "m1.3ab", "m1.6", "via.4a", "via.5a", "m2.4_b", "capm.3", "nsdm.1"], DECK)
    assert values == {"m1.1": (140, "nm"), "m1.2": (140, "nm"), "m1.3ab": (280, "nm"), "m1.6": (83000, "nm2"),
                      "via.4a": (55, "nm"), "via.5a": (85, "nm"), "m2.4_b": (45, "nm"), "capm.3": (140, "nm"),
                      "nsdm.1": (380, "nm")}


def test_deck_reads_only_the_named_rules():
    text = DECK + 'm1.width(0.14, euclidian).output("m1.x", "floating met1"\n'
    assert deck_values(["m1.1"], text) == {"m1.1": (140, "nm")}


@pytest.mark.parametrize("rule, message", [
    ("m1.4", "m1.4 is not in the deck"),
    ("licon.1", "gives no value"),
    ("licon.4_a", "gives no value"),
])
def test_deck_rule_without_value(rule, message):
    with pytest.raises(DeckError, match=message):
        deck_values([rule], DECK)


def test_commented_rule_is_not_in_the_deck():
    text = '# m1.width(0.14, euclidian).output("m1.1", "m1.1 : min. m1 width : 0.14um")\n'
    with pytest.raises(DeckError, match="m1.1 is not in the deck"):
        deck_values(["m1.1"], text)


@pytest.mark.parametrize("line, message", [
    ('m1.width(0.14, euclidian).output("m1.1", "m1.1 : min. m1 width : 0.14um"', "cannot be read"),
    ('m1.width(0.14, euclidian).outptu("m1.1", "m1.1 : min. m1 width : 0.14um")', "cannot be read"),
    ('m1.width(0.14, euclidian).output("m1.1", "m1.1 : min. m1 width : 0.1x4um")', "gives no value"),
    ('m1.width(0.14, euclidian).output("m1.1", "m1.1 : min. m1 width : 0.14")', "gives no value"),
    ('m1.width(0.14, euclidian).output("m1.1", "m1.2 : min. m1 width : 0.14um")', "does not begin with its name"),
    ('m1.width(0.15, euclidian).output("m1.1", "m1.1 : min. m1 width : 0.14um")', "checks 0.15 um"),
    ('m1.width(0.1405, euclidian).output("m1.1", "m1.1 : min. m1 width : 0.1405um")', "not a whole nm"),
    ('m1.width(0.14).output("m1.1", "m1.1 : 0.14um") + m2.width(0.14).output("m2.1", "m2.1 : 0.14um")',
     "cannot be read"),
])
def test_garbled_deck_line(line, message):
    with pytest.raises(DeckError, match=message):
        deck_values(["m1.1"], DECK.replace(DECK.splitlines()[0], line))


@pytest.mark.parametrize("first, second", [("0.38", "0.29"), ("0.29", "0.38")])
def test_deck_rule_with_two_values(first, second):
    text = (f'a.space({first}, euclidian).output("nsdm.1", "nsdm.1 : min. nsdm spacing : {first}um")\n'
            f'b.space({second}, euclidian).output("nsdm.1", "nsdm.1 : min. nsdm spacing : {second}um")\n')
    with pytest.raises(DeckError, match="several values"):
        deck_values(["nsdm.1"], text)


# comments of the rules module

def test_rule_values_of_every_form():
    source = """\
import re

DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
_PATTERN = re.compile("x")
METAL_SPACE = 140  # m1.2, m2.2
CAPM_M3_SPACE = 1340  # capm.11, magic value
POLY_ENDCAP = 130  # magic poly.8
M1_AREA = 83000  # m1.6
PAD = METAL_SPACE + 2 * 85


def reader():
    local = 1
"""
    assert rule_values(source) == {"METAL_SPACE": (140, ("m1.2", "m2.2")), "CAPM_M3_SPACE": (1340, ("capm.11",)),
                                   "POLY_ENDCAP": (130, None), "M1_AREA": (83000, ("m1.6",))}


@pytest.mark.parametrize("source, message", [
    ("METAL_SPACE = 140\n", "lists no deck rules"),
    ("METAL_SPACE = 140  # metal spacing\n", "lists no deck rules"),
    ("METAL_SPACE = 140  # m1.2 and m2.2\n", "lists no deck rules"),
    ("METAL_SPACE = 140  # m1.2, as is m2.2\n", "must lead it"),
    ("METAL_SPACE = 140  # Magic m1.2\n", "lists no deck rules"),
    ("METAL_SPACE = 0.14  # m1.2\n", "not a whole number of nm"),
    ("METAL_SPACE = 2 * 70  # m1.2\n", "plain number or computed"),
    ("METAL_SPACE = 140  # m1.2\nMETAL_SPACE = 150  # m1.2\n", "set twice"),
    ("METAL_SPACE = VIA_SPACE = 140  # m1.2\n", "one name at a time"),
])
def test_rule_values_refused(source, message):
    with pytest.raises(ValueError, match=message):
        rule_values(source)


DECK_VALUES = {"m1.2": (140, "nm"), "m2.2": (140, "nm"), "m1.6": (83000, "nm2"), "capm.11": (500, "nm"),
               "m1.3ab": (280, "nm")}
MAGIC = {("CAPM_M3_SPACE", "capm.11"): (500, True, "magic is stricter")}


def test_compare_agrees():
    values = {"METAL_SPACE": (140, ("m1.2", "m2.2")), "M1_AREA": (83000, ("m1.6",)),
              "CAPM_M3_SPACE": (1340, ("capm.11",)), "POLY_ENDCAP": (130, None)}
    assert compare(values, DECK_VALUES, MAGIC) == []


@pytest.mark.parametrize("value", [135, 145])
def test_compare_value_off_by_one_step(value):
    values = {"METAL_SPACE": (value, ("m1.2", "m2.2"))}
    assert compare(values, DECK_VALUES, {}) == [f"METAL_SPACE = {value} but m1.2 is 140 in the deck",
                                                f"METAL_SPACE = {value} but m2.2 is 140 in the deck"]


def test_compare_area_against_a_length():
    assert compare({"M1_AREA": (140, ("m1.2",))}, DECK_VALUES, {}) == [
        "M1_AREA and m1.2 (nm) are not the same kind of value"]
    assert compare({"M1_SPACE": (83000, ("m1.6",))}, DECK_VALUES, {}) == [
        "M1_SPACE and m1.6 (nm2) are not the same kind of value"]


def test_compare_rule_given_twice():
    values = {"M1_SPACE": (140, ("m1.2",)), "METAL_SPACE": (140, ("m1.2", "m2.2"))}
    assert compare(values, DECK_VALUES, {}) == ["m1.2 is given by M1_SPACE, METAL_SPACE"]


@pytest.mark.parametrize("value, listed, problems", [
    (1340, 500, []),
    (505, 500, []),
    (495, 500, ["CAPM_M3_SPACE = 495 is looser than capm.11 (500)"]),
    (500, 500, ["CAPM_M3_SPACE equals capm.11 now, so it must leave the list of differences"]),
    (1340, 840, ["capm.11 is 500 in the deck, not the 840 listed for CAPM_M3_SPACE"]),
])
def test_compare_listed_difference(value, listed, problems):
    differs = {("CAPM_M3_SPACE", "capm.11"): (listed, True, "magic is stricter")}
    assert compare({"CAPM_M3_SPACE": (value, ("capm.11",))}, DECK_VALUES, differs) == problems


def test_compare_listed_difference_not_named():
    values = {"CAPM_M3_SPACE": (1340, None)}
    assert compare(values, DECK_VALUES, MAGIC) == [
        "CAPM_M3_SPACE, capm.11 is listed as a difference, but CAPM_M3_SPACE does not name capm.11"]


def test_compare_unlisted_difference():
    values = {"WIDE_METAL": (3000, ("m1.3ab",))}
    assert compare(values, DECK_VALUES, {}) == ["WIDE_METAL = 3000 but m1.3ab is 280 in the deck"]


def test_compare_listed_difference_shares_its_rule():
    values = {"WIDE_METAL": (3000, ("m1.3ab",)), "WIDE_SPACE": (280, ("m1.3ab",))}
    differs = {("WIDE_METAL", "m1.3ab"): (280, False, "a width, not a spacing")}
    assert compare(values, DECK_VALUES, differs) == []
    assert compare(values, DECK_VALUES, {}) == ["WIDE_METAL = 3000 but m1.3ab is 280 in the deck",
                                                "m1.3ab is given by WIDE_METAL, WIDE_SPACE"]
