import re
from decimal import Decimal

from dhora import kit

# Rule values are in nm, and areas in nm². The comment of a value lists the rules of the kit's
# KLayout DRC deck that give it, and a test holds the value to the deck. A comment that begins
# with "magic" marks a value taken from the drc or cifoutput section of Magic's tech file.

# li1 and mcon
LI_SPACE = 170  # li.3
LI_LICON_END = 80  # li.5
MCON = 170  # ct.1_a, ct.1_b
MCON_SPACE = 190  # ct.2
M1_MCON_END = 60  # m1.5

# met1, via1 and met2
METAL_WIDTH = 140  # m1.1, m2.1
METAL_SPACE = 140  # m1.2, m2.2
WIDE_SPACE = 280  # m1.3ab, m2.3ab
M1_AREA = 83000  # m1.6
M2_AREA = 67600  # m2.6
METAL_HOLE_AREA = 140000  # m1.7, m2.7
VIA1 = 150  # via.1a_a, via.1a_b
VIA1_SPACE = 170  # via.2
VIA1_ENC = 55  # via.4a, m2.4
VIA1_END = 85  # via.5a, m2.5

# The deck finds wide metal by sizing it down and up by 1.5 um, so its message gives only
# the spacing. Metal wider than this keeps WIDE_SPACE.
WIDE_METAL = 3000  # m1.3ab, m2.3ab

# via1 landing pad and router tracks
# The pad encloses its cut by VIA1_END on all four sides, which meets via.4a, via.5a, m2.4
# and m2.5 at once. Pads on neighbouring tracks of either layer then keep METAL_SPACE.
VIA1_PAD = VIA1 + 2 * VIA1_END
VIA1_PITCH = VIA1 + VIA1_SPACE
TRACK_PITCH = VIA1_PAD + METAL_SPACE
TRACK_CLEARANCE = VIA1_PAD // 2 + METAL_SPACE

# poly and gate
POLY_SPACE = 210  # poly.2
POLY_ENDCAP = 130  # magic poly.8
POLY_DIFF_EXT = 250  # magic poly.7

# licon
LICON = 170  # licon.3
LICON_SPACE = 170  # licon.2
LICON_DIFF_ENC = 40  # magic licon.5a
LICON_DIFF_END = 60  # magic licon.5c
LICON_TAP_END = 120  # magic licon.7
LICON_POLY_ENC = 50  # magic licon.8
LICON_POLY_END = 80  # magic licon.8a, also its slot border in a resistor head
LICON_GATE = 55  # magic licon.11
NPC_ENC = 100  # magic npc grow round poly contacts, licon.15

# implants and wells
IMPLANT_ENC = 125  # magic nsd.5a, psd.5a
IMPLANT_SPACE = 380  # nsdm.1, psdm.1, lvtn.2
LVTN_ENC = 180  # magic lvtn grow, lvtn.4b
NWELL_WIDTH = 840  # nwell.1
NWELL_NDIFF_SPACE = 340  # magic diff/tap.9

# precision poly resistor
RES_DIFF_SPACE = 480  # magic poly.9
HEAD_CUT = 190  # magic licon.1b
HEAD_CUT_LENGTH = 2000  # magic licon.1c
URPM_WIDTH = 1270  # urpm.1a
URPM_SPACE = 840  # urpm.2
BODY_MIN = 350  # magic uhrpoly width

# Magic writes its slots 0.52 um apart, not at the 0.35 um of licon.2b, to meet the
# contact count rule, and grows psdm, npc and urpm by these amounts around the resistor.
HEAD_CUT_SPACE = 520  # magic slots
RES_PSDM_ENC = 110  # magic psdm grow
RES_NPC_ENC = 95  # magic npc grow
RES_URPM_ENC = 200  # magic urpm grow

# via2, met3, capm, via3 and met4
VIA2 = 200  # via2.1a_a, via2.1a_b
VIA2_SPACE = 200  # via2.2
VIA2_END = 85  # via2.5
VIA3 = 200  # via3.1_a, via3.1_b
VIA3_SPACE = 200  # via3.2
VIA3_END = 90  # via3.5
CAPM_SPACE = 840  # capm.2a
CAPM_M3_ENC = 140  # capm.3
CAPM_VIA3_ENC = 140  # capm.4
PLATE_SPACE = 1200  # capm.2b
CAPM_VIA2_SPACE = 100  # magic capm.8 less via2.4

# Magic keeps unrelated met3 1.34 um from the capm edge, well beyond the 0.5 um of the deck.
CAPM_M3_SPACE = 1340  # capm.11, magic value


# deck reader

DECK = "libs.tech/klayout/drc/sky130A_mr.drc"

_OUTPUT = re.compile(r"""^(?P<check>.*)\.output\(\s*(?P<q>["'])(?P<rule>.*?)(?P=q)\s*,"""
                     r"""\s*(?P<r>["'])(?P<message>.*?)(?P=r)\s*\)\s*$""")
_QUOTED = re.compile(r""""([^"]*)"|'([^']*)'""")
_MESSAGE_VALUE = re.compile(r":\s*(?P<value>\d+(?:\.\d+)?)\s*(?P<unit>um²|um\^2|um)\s*$")
_CHECK_VALUE = re.compile(r"(?<![\w])\d+\.\d+(?![\w])")


class DeckError(ValueError):
    pass


def _deck_value(rule: str, number: int, line: str) -> tuple[int, str]:
    match = _OUTPUT.match(line.strip())
    if not match or match["rule"] != rule:
        raise DeckError(f"deck line {number} of {rule} cannot be read: {line.strip()}")
    message = match["message"]
    if not re.match(rf"{re.escape(rule)}\s*:", message, re.IGNORECASE):
        raise DeckError(f"deck line {number}: the message of {rule} does not begin with its name: {message!r}")
    found = _MESSAGE_VALUE.search(message)
    if not found:
        raise DeckError(f"deck line {number}: the message of {rule} gives no value in um or um²: {message!r}")
    value = Decimal(found["value"])
    area = found["unit"] != "um"

    # Some checks take their value on an earlier line; a value on this one must agree.
    stated = {Decimal(text) for text in _CHECK_VALUE.findall(match["check"])}
    if stated and value not in stated:
        raise DeckError(f"deck line {number}: {rule} checks {', '.join(map(str, sorted(stated)))} um "
                        f"but its message gives {value} um")
    scaled = value * (10**6 if area else 10**3)
    if scaled != scaled.to_integral_value():
        raise DeckError(f"deck line {number}: {rule} of {value} um is not a whole nm")
    return int(scaled), "nm2" if area else "nm"


def deck_values(rules, text: str | None = None) -> dict[str, tuple[int, str]]:
    """Values of the named rules in the KLayout deck, as (value, 'nm') or (value, 'nm2') for an area.

    text is the deck's text, read from the kit when None. A rule that is missing, has no value,
    cannot be read or has two values raises DeckError.
    """
    if text is None:
        text = kit.kit_file(DECK).read_text(encoding="utf-8")
    wanted = set(rules)
    found = {rule: [] for rule in wanted}
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("#"):
            continue
        quoted = {double or single for double, single in _QUOTED.findall(line)}
        for rule in sorted(quoted & wanted):
            found[rule].append(_deck_value(rule, number, line))

    values = {}
    for rule in sorted(wanted):
        if not found[rule]:
            raise DeckError(f"rule {rule} is not in the deck")
        if len(set(found[rule])) > 1:
            raise DeckError(f"rule {rule} has several values in the deck: {sorted(set(found[rule]))}")
        values[rule] = found[rule][0]
    return values
