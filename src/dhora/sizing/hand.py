import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from dhora import kit
from dhora.layout import passives
from dhora.lut import DEFAULT_OUT, Lut, LutError
from dhora.sizing import ref

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40.0, 27.0, 85.0)
VIN = 1.8
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15
REPORT = Path("build/sizing/bias_ldo_ref.rst")

# signoff runs ss with the high resistor corner and ff with the low one
RES_CORNER = {"ss": "high", "ff": "low"}

RES_MODELS = "libs.tech/combined/continuous/models_resistors.spice"
PARAMETERS = "libs.tech/combined/continuous/parameters_{part}_{corner}.spice"
GLOBALS = "libs.tech/combined/continuous/models_global.spice"
XHIGH_RS = "sw_sky130_fd_pr__res_xhigh_po_rs"
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    formula: str
    point: str
    value: float
    unit: str


def thermal_voltage(temp: float) -> float:
    return BOLTZMANN_OVER_CHARGE * (temp + KELVIN)


# kit parameters

def _kit_text(relative: str) -> str:
    return kit.kit_file(relative).read_text()


def corner_parameter(part: str, corner: str, name: str) -> float:
    """A parameter written {a+corner_factor*b} in the kit's parameter file of a corner."""
    relative = PARAMETERS.format(part=part, corner=corner)
    match = re.search(rf"\b{name}\s*=\s*\{{\s*({_NUMBER})\s*\+\s*corner_factor\s*\*\s*({_NUMBER})\s*\}}",
                      _kit_text(relative))
    if not match:
        raise kit.KitError(f"{relative}: no value of {name} in the form {{a+corner_factor*b}}")
    return float(match.group(1)) + float(match.group(2))


def global_parameter(name: str) -> float:
    match = re.search(rf"\b{name}\s*=\s*({_NUMBER})", _kit_text(GLOBALS))
    if not match:
        raise kit.KitError(f"{GLOBALS}: no value of {name}")
    return float(match.group(1))


def _res_corner(corner: str) -> str:
    return RES_CORNER.get(corner, "nom")


# res_xhigh_po

@dataclass(frozen=True)
class XhighCorner:
    rs: float
    head_factor: float
    polycd: float
    body_tc: tuple[float, float, float]
    head_tc: tuple[float, float, float]


def xhigh_corner(corner: str) -> XhighCorner:
    text = _kit_text(RES_MODELS)
    body = re.search(rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({_NUMBER})\s*({_NUMBER})\s*\*\s*{XHIGH_RS}\s*\}}"
                     rf"\s+tc2\s*=\s*({_NUMBER})\s+tnom\s*=\s*({_NUMBER})", text)
    head = re.search(rf"\.model\s+reshead\s+r\s+tc1\s*=\s*({_NUMBER})\s+tc2\s*=\s*({_NUMBER})"
                     rf"\s+tnom\s*=\s*({_NUMBER})", text)
    if not body or not head:
        raise kit.KitError(f"{RES_MODELS}: the temperature coefficients of resbody and reshead "
                           f"are no longer in the form this code reads")
    res = _res_corner(corner)
    rs = corner_parameter("res", res, XHIGH_RS)
    tc1 = float(body.group(1)) + float(body.group(2)) * rs
    return XhighCorner(rs, corner_parameter("res", res, "sw_poly_head_res"),
                       corner_parameter("fet", corner, "sw_polycd"),
                       (tc1, float(body.group(3)), float(body.group(4))),
                       tuple(float(value) for value in head.groups()))


def xhigh(w: float, l: float, corner: str = "tt", temp: float = 27.0) -> tuple[float, float]:
    """Body and two heads (Ohm) of one res_xhigh_po at a corner and temperature, at no bias."""
    model = passives.xhigh_model()
    parts = xhigh_corner(corner)
    weff = w - model["dw"] + 2 * parts.polycd - model["crowding"] * max(model["crowding_width"] - w, 0.0)
    body = parts.rs * (l - model["dl"]) / weff
    head = 2 * parts.head_factor * model["head"] / (weff + model["head_width"])
    tc1, tc2, tnom = parts.body_tc
    body *= 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2
    tc1, tc2, tnom = parts.head_tc
    head *= 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2
    return body, head


def _resistance(resistor: ref.Res, corner: str, temp: float) -> float:
    return sum(xhigh(_width(resistor), resistor.l, corner, temp))


def _width(resistor: ref.Res) -> float:
    return passives.xhigh_model_width(resistor.model)


# pnp

@dataclass(frozen=True)
class Pnp:
    saturation: float
    emission: float
    beta: float
    leakage: float
    leakage_emission: float
    early: float
    reverse_early: float
    knee: float
    xti: float
    xtb: float
    gap: float
    tnom: float
    mismatch_is: float

    def at(self, temp: float) -> tuple[float, float, float]:
        """IS, BF and ISE at temp by the Gummel-Poon laws that ngspice uses (tlev 0)."""
        kelvin, nominal = temp + KELVIN, self.tnom + KELVIN
        ratio = math.log(kelvin / nominal)
        factor = (kelvin / nominal - 1) * self.gap / thermal_voltage(temp) + self.xti * ratio
        beta_factor = math.exp(self.xtb * ratio)
        return (self.saturation * math.exp(factor), self.beta * beta_factor,
                self.leakage * math.exp(factor / self.leakage_emission) / beta_factor)

    def currents(self, veb: float, temp: float, vcb: float = 0.0) -> tuple[float, float]:
        """Collector and base current at VEB and a reverse collector-base voltage vcb."""
        saturation, beta, leakage = self.at(temp)
        ut = thermal_voltage(temp)
        forward = saturation * math.expm1(veb / (self.emission * ut))

        # the reverse Early voltage of 4.3 V takes about a sixth off IC at 0.68 V
        early = 1 / (1 - veb / self.reverse_early + vcb / self.early)
        injection = forward / self.knee
        charge = early * (1 + math.sqrt(1 + 4 * injection)) / 2
        base = forward / beta + leakage * math.expm1(veb / (self.leakage_emission * ut))
        return forward / charge, base

    def veb(self, emitter: float, temp: float, vcb: float = 0.0) -> float:
        saturation = self.at(temp)[0]
        guess = self.emission * thermal_voltage(temp) * math.log(emitter / saturation)
        return brentq(lambda v: sum(self.currents(v, temp, vcb)) - emitter, guess - 0.3, guess + 0.2, xtol=1e-9)

    def base(self, emitter: float, temp: float, vcb: float = 0.0) -> float:
        return self.currents(self.veb(emitter, temp, vcb), temp, vcb)[1]


def pnp(corner: str = "tt") -> Pnp:
    """The model card of pnp_05v5_W3p40L3p40 with the corner's sw_rdp and sw_nw_rs_mult."""
    relative = kit.BJT_MODELS
    text = _kit_text(relative)
    block = re.search(rf"^\.subckt\s+{ref.PNP}\s.*?^\.ends\s+{ref.PNP}\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise kit.KitError(f"{relative} has no subcircuit {ref.PNP}")
    body = re.sub(r"[ \t]+", " ", block.group(0))
    n = f"({_NUMBER})"
    forms = {
        "dkis": rf"dkispp5x = {n}", "dkbf": rf"dkbfpp5x = {n}", "dknf": rf"dknfpp5x = {n}",
        "dkise": rf"dkisepp5x = {n}", "mm_is": rf"mm_is = \{{{n}\*sw_mm_",
        "is": rf"\bis = '{n}\*dkispp5x / sw_func_rdp\*\(1\+mm_is\)'",
        "bf": rf"\bbf = '{n}\*dkbfpp5x\*sw_nw_rs_mult\*\*{n}\*\(1\+mm_bf\)'",
        "ise": rf"\bise = '{n}\*dkisepp5x\*\(1-mm_bf\)'",
        "nf": rf"\bnf = '{n}\*dknfpp5x'", "ne": rf"\bne = {n}", "xti": rf"\bxti = '{n}\*\( ?1\+mm_is\)'",
        "vaf": rf"\bvaf = '{n} / sw_nw_rs_mult\*\(1-mm_bf\)'", "var": rf"\bvar = {n}", "ikf": rf"\bikf = {n}",
        "xtb": rf"\bxtb = {n}", "eg": rf"\beg = {n}", "tref": rf"\btref = {n}",
    }
    found = {}
    for key, form in forms.items():
        match = re.search(form, body, re.IGNORECASE)
        if not match:
            raise kit.KitError(f"{relative}: {ref.PNP} no longer has {key} in the form this code reads")
        found[key] = [float(value) for value in match.groups()]
    rdp = corner_parameter("res", _res_corner(corner), "sw_rdp") / 197.0
    nw = corner_parameter("fet", corner, "sw_nw_rs_mult")
    return Pnp(
        saturation=found["is"][0] * found["dkis"][0] / rdp,
        emission=found["nf"][0] * found["dknf"][0],
        beta=found["bf"][0] * found["dkbf"][0] * nw ** found["bf"][1],
        leakage=found["ise"][0] * found["dkise"][0],
        leakage_emission=found["ne"][0],
        early=found["vaf"][0] / nw, reverse_early=found["var"][0], knee=found["ikf"][0],
        xti=found["xti"][0], xtb=found["xtb"][0], gap=found["eg"][0], tnom=found["tref"][0],
        mismatch_is=found["mm_is"][0] * global_parameter("sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"))


# tables

def load_tables(folder: str | Path = DEFAULT_OUT) -> dict[str, Lut]:
    """The nfet and pfet tables, refused unless they hold every corner and temperature used here."""
    tables = {}
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        try:
            table = Lut.load(device, folder)
        except LutError as error:
            raise SizingError(str(error)) from None
        missing = [c for c in CORNERS if c not in table.corners]
        missing += [f"{t:g} C" for t in TEMPS if not np.any(np.isclose(table.temps, t))]
        if missing:
            raise SizingError(f"{table.path} has no {', '.join(missing)}; rebuild it with "
                              f"--corners {','.join(CORNERS)} --temps {','.join(f'{t:g}' for t in TEMPS)}")
        tables[device] = table
    return tables


def _current(table: Lut, fingers: float, l: float, vgs: float, vds: float, vsb: float, corner: str,
             temp: float) -> float:
    return fingers * table.lookup("id", l, vgs, vds, vsb, corner, temp)


def _solve_vgs(table: Lut, current: float, fingers: float, l: float, vds, vsb: float, corner: str,
               temp: float, diode: bool = False) -> float:
    """VGS at which fingers table devices carry current; vds may be a function of VGS."""
    def error(vgs):
        drain = vgs if diode else vds
        return math.log(_current(table, fingers, l, vgs, drain, vsb, corner, temp) / current)

    low, high = 0.05, float(table.vgs[-1])
    if diode:
        high = min(high, float(table.vds[-1]))
    if error(low) > 0 or error(high) < 0:
        raise SizingError(f"{table.device}: {current:.4g} A in {fingers:g} fingers at L {l:g} um is outside "
                          f"the table's VGS range ({corner}, {temp:g} C)")
    return brentq(error, low, high, xtol=1e-7)


# operating point

@dataclass
class Point:
    corner: str
    temp: float
    rb: float
    rt: float
    rd: float
    i0: float = 0.0
    vgs1: float = 0.0
    vsg: float = 0.0
    veb1: float = 0.0
    i_mp3: float = 0.0
    ib3: float = 0.0
    i_q2: float = 0.0
    veb2: float = 0.0
    ix: float = 0.0
    ic: float = 0.0
    t: float = 0.0
    g: float = 0.0
    vref: float = 0.0
    table: dict = field(default_factory=dict)

    @property
    def alpha(self) -> float:
        return self.rd / (self.rt + self.rd)

    @property
    def rp(self) -> float:
        return self.rt * self.rd / (self.rt + self.rd)

    @property
    def vx(self) -> float:
        return self.vref - self.t


def _unit_width(table: Lut, size: ref.Mos) -> float:
    """Table devices in one drawn finger."""
    return size.w / table.width


def operating_point(tables: dict[str, Lut], corner: str = "tt", temp: float = 27.0, vin: float = VIN) -> Point:
    nfet, pfet = tables["nfet_01v8_lvt"], tables["pfet_01v8_lvt"]
    point = Point(corner, temp, _resistance(ref.RB, corner, temp),
                  ref.RT_UNITS * _resistance(ref.RT, corner, temp),
                  ref.RD_UNITS * _resistance(ref.RD, corner, temp))
    transistor = pnp(corner)
    mirror = ref.MIRROR_UNIT.fingers * _unit_width(pfet, ref.MIRROR_UNIT)
    seven = ref.IX_UNIT.fingers * _unit_width(pfet, ref.IX_UNIT)
    seven_l = ref.MP7_UNITS * ref.IX_UNIT.l
    sink = ref.SINK.fingers * _unit_width(nfet, ref.SINK)
    composite = ref.COMPOSITE_UNIT.fingers * _unit_width(nfet, ref.COMPOSITE_UNIT)
    diode = ref.DIODE_UNIT.fingers * _unit_width(nfet, ref.DIODE_UNIT)
    stack_l = ref.MN2_UNITS * ref.COMPOSITE_UNIT.l
    diode_l = ref.MN4_UNITS * ref.DIODE_UNIT.l

    # core current
    def core(i0):
        point.vsg = _solve_vgs(pfet, i0, ref.MIRROR["MP1"] * mirror, ref.MIRROR_UNIT.l, None, 0.0, corner, temp,
                               diode=True)
        point.veb1 = transistor.veb(i0, temp)
        vsb = i0 * point.rb
        point.vgs1 = _solve_vgs(nfet, i0, sink, ref.SINK.l, vin - point.vsg - vsb, vsb, corner, temp)
        return i0 * point.rb - (point.veb1 - point.vgs1)

    point.i0 = brentq(core, 0.02 / point.rb, 0.6 / point.rb, xtol=1e-13)
    core(point.i0)

    # tap and composite pair, iterated on the tap current; IX follows g through MP7's drain
    point.ic, point.veb2, point.g = 0.0, point.veb1, 0.4
    for _ in range(30):
        point.ix = _current(pfet, seven, seven_l, point.vsg, vin - point.g, 0.0, corner, temp)
        point.i_mp3 = _current(pfet, ref.MIRROR["MP3"] * mirror, ref.MIRROR_UNIT.l, point.vsg, vin - point.veb2,
                               0.0, corner, temp)
        point.ib3 = transistor.base(point.i0 * ref.MIRROR["MP4"] / ref.MIRROR["MP1"], temp, point.veb2)
        tap = point.ix + point.ic

        def emitter(veb):
            return point.i_mp3 + point.ib3 - (veb - point.rp * tap) / (point.rt + point.rd)

        point.veb2 = brentq(lambda v: transistor.veb(emitter(v), temp) - v, 0.3, 1.0, xtol=1e-9)
        point.i_q2 = emitter(point.veb2)
        point.t = point.alpha * point.veb2 + tap * point.rp
        point.g = point.t + _solve_vgs(nfet, point.ix, diode, diode_l, None, point.t, corner, temp, diode=True)

        def balance(vref):
            upper = _current(nfet, ref.MN3_UNITS * composite, ref.COMPOSITE_UNIT.l, point.g - vref, vin - vref,
                             vref, corner, temp)
            lower = _current(nfet, composite, stack_l, point.g - point.t, vref - point.t, point.t, corner, temp)
            return math.log(upper / lower)

        point.vref = brentq(balance, point.t + 1e-3, min(point.g, point.t + 0.4), xtol=1e-8)
        previous, point.ic = point.ic, _current(nfet, ref.MN3_UNITS * composite, ref.COMPOSITE_UNIT.l,
                                                point.g - point.vref, vin - point.vref, point.vref, corner, temp)
        if abs(point.ic - previous) < 1e-6 * point.ic:
            break
    return point


# figures

def _table_point(device: str, corner: str, temp: float, l: float, vgs: float, vds: float, vsb: float) -> str:
    return (f"{device} {corner} {temp:g} C, L {l:g} um, VGS {vgs * 1e3:.1f} mV, VDS {vds * 1e3:.1f} mV, "
            f"VSB {vsb * 1e3:.1f} mV")


def _peak_gm_id(table: Lut, l: float, vds: float, vsb: float, corner: str, temp: float) -> float:
    return float(np.max(table.lookup("gm_id", l, table.vgs, vds, vsb, corner, temp)))


def mismatch(tables: dict[str, Lut], point: Point) -> dict[str, float]:
    """Pelgrom terms of VREF (V, one sigma) and the slope factors they use."""
    nfet, pfet = tables["nfet_01v8_lvt"], tables["pfet_01v8_lvt"]
    ut = thermal_voltage(point.temp)
    area_n = global_parameter("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt")
    area_p = global_parameter("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt")
    body = global_parameter("sw_mm_sky130_fd_pr__res_xhigh_po")
    head = global_parameter("sw_mm_sky130_fd_pr__res_generic_po_head")

    # threshold sigma (V) of every group, each finger drawn on its own; a series stack averages
    def finger(area, size):
        return area / math.sqrt(size.w * size.l)

    unit = ref.COMPOSITE_UNIT
    sigma3 = finger(area_n, unit) / math.sqrt(ref.MN3_UNITS * unit.fingers)
    sigma2 = finger(area_n, unit) / math.sqrt(unit.fingers * ref.MN2_UNITS)
    sigma4 = finger(area_n, ref.DIODE_UNIT) / math.sqrt(ref.DIODE_UNIT.fingers * ref.MN4_UNITS)
    sigma7 = finger(area_p, ref.IX_UNIT) / math.sqrt(ref.MP7_UNITS * ref.IX_UNIT.fingers)
    sigma_mirror = finger(area_p, ref.MIRROR_UNIT) / math.sqrt(ref.MIRROR_UNIT.fingers)
    sigma1 = finger(area_n, ref.SINK) / math.sqrt(ref.SINK.fingers)

    # weak-inversion slope of the composite
    stack_l = ref.MN2_UNITS * unit.l
    n = 1 / (ut * _peak_gm_id(nfet, unit.l, VIN - point.vref, point.vref, point.corner, point.temp))
    k = (ref.MN3_UNITS * unit.w / unit.l) / (unit.w / stack_l)
    composite = k / (1 + k) * math.hypot(sigma2, sigma3) / n

    # divider ratio, every unit with its body and two heads
    def unit_sigma(resistor):
        width = _width(resistor)
        part_body, part_head = xhigh(width, resistor.l, point.corner, point.temp)
        spread = math.hypot(part_body * body / math.sqrt(width * resistor.l),
                            part_head / 2 * head / math.sqrt(width) * math.sqrt(2))
        return spread / (part_body + part_head)

    ratio = math.hypot(unit_sigma(ref.RT) / math.sqrt(ref.RT_UNITS), unit_sigma(ref.RD) / math.sqrt(ref.RD_UNITS))
    divider = point.veb2 * point.alpha * (1 - point.alpha) * ratio

    # core current, from MN1 and RB
    gm1 = point.i0 * nfet.lookup("gm_id", ref.SINK.l, point.vgs1, VIN - point.vsg - point.i0 * point.rb,
                                 point.i0 * point.rb, point.corner, point.temp)
    rb_sigma = body / math.sqrt(_width(ref.RB) * ref.RB.l)
    degenerated = point.rb + 1 / gm1
    core = math.hypot(sigma1 / (point.i0 * degenerated), rb_sigma * point.rb / degenerated)

    # mirror outputs against MP1
    mirror_gm_id = pfet.lookup("gm_id", ref.MIRROR_UNIT.l, point.vsg, point.vsg, 0.0, point.corner, point.temp)
    seven_gm_id = pfet.lookup("gm_id", ref.MP7_UNITS * ref.IX_UNIT.l, point.vsg, VIN - point.g, 0.0,
                              point.corner, point.temp)
    reference_side = mirror_gm_id * sigma_mirror / math.sqrt(ref.MIRROR["MP1"])
    ix = math.sqrt((seven_gm_id * sigma7) ** 2 + reference_side ** 2 + core ** 2)
    three = math.sqrt((mirror_gm_id * sigma_mirror / math.sqrt(ref.MIRROR["MP3"])) ** 2 + reference_side ** 2
                      + core ** 2)

    # tap current: IC follows IX and the threshold of MN4 against the composite's
    transistor = pnp(point.corner)
    composite_vt = math.hypot(k / (1 + k) * sigma2, sigma3 / (1 + k))
    tap_current = math.hypot((point.ix + point.ic) * ix, point.ic * math.hypot(sigma4, composite_vt) / (n * ut))
    tap = tap_current * point.rp
    emitter = ut * math.hypot(three * point.i_mp3 / point.i_q2, transistor.mismatch_is)
    veb = point.alpha * emitter
    total = math.sqrt(composite ** 2 + divider ** 2 + tap ** 2 + veb ** 2)
    return {"composite": composite, "divider": divider, "tap": tap, "veb": veb, "total": total, "n": n,
            "k": k, "sigma2": sigma2, "sigma3": sigma3, "ratio": ratio, "ix": ix, "three": three,
            "tap_current": tap_current, "emitter": emitter}


@dataclass
class Sizing:
    figures: list[Figure]
    points: dict[tuple[str, float], Point]
    spread: dict[str, float]


def size_ref(folder: str | Path = DEFAULT_OUT, vin: float = VIN) -> Sizing:
    """Hand figures of bias_ref from the gm/ID tables and the kit's model cards."""
    tables = load_tables(folder)
    try:
        points = {("tt", temp): operating_point(tables, "tt", temp, vin) for temp in TEMPS}
        points.update({(corner, 27.0): operating_point(tables, corner, 27.0, vin) for corner in CORNERS[1:]})
        nominal = points[("tt", 27.0)]
        sigma = mismatch(tables, nominal)
    except LutError as error:
        raise SizingError(str(error)) from None

    p = nominal
    ut = thermal_voltage(p.temp)
    nfet, pfet = "nfet_01v8_lvt", "pfet_01v8_lvt"
    unit = ref.COMPOSITE_UNIT
    stack_l = ref.MN2_UNITS * unit.l
    diode_l = ref.MN4_UNITS * ref.DIODE_UNIT.l
    vsb1 = p.i0 * p.rb
    kit_point = "tt 27 C, kit model card"
    slope = (points[("tt", 85.0)].vref - points[("tt", -40.0)].vref) / (85.0 - -40.0)
    spread = {corner: points[(corner, 27.0)].vref for corner in CORNERS}
    corner_text = ", ".join(f"{c} {v * 1e3:.1f}" for c, v in spread.items())
    k = sigma["k"]
    mirror = ref.MIRROR_UNIT
    seven_l = ref.MP7_UNITS * ref.IX_UNIT.l

    figures = [
        Figure("RB", "rs (l - dl)/weff + 2 heads", f"xhigh_po 1p41, l {ref.RB.l:g} um, {kit_point}", p.rb / 1e3,
               "kOhm"),
        Figure("R_T", f"{ref.RT_UNITS} units", f"xhigh_po 2p85, l {ref.RT.l:g} um, {kit_point}", p.rt / 1e3, "kOhm"),
        Figure("R_D", f"{ref.RD_UNITS} units", f"xhigh_po 2p85, l {ref.RD.l:g} um, {kit_point}", p.rd / 1e3, "kOhm"),
        Figure("alpha", "R_D/(R_T + R_D)", kit_point, p.alpha, ""),
        Figure("Rp", "R_T R_D/(R_T + R_D)", kit_point, p.rp / 1e3, "kOhm"),
        Figure("VSG(MP1)", f"{ref.MIRROR['MP1']} units of {mirror.fingers} x {mirror.w:g} um "
               "carry I0, diode", _table_point(
            pfet, "tt", 27, ref.MIRROR_UNIT.l, p.vsg, p.vsg, 0), p.vsg * 1e3, "mV"),
        Figure("VEB(Q1)", "Gummel-Poon, IE = I0", kit_point, p.veb1 * 1e3, "mV"),
        Figure("VGS(MN1)", "I0/4 per finger x 4/5 per table finger", _table_point(
            nfet, "tt", 27, ref.SINK.l, p.vgs1, VIN - p.vsg - vsb1, vsb1), p.vgs1 * 1e3, "mV"),
        Figure("I0", "(VEB1 - VGS1)/RB", "solved with the two above", p.i0 * 1e9, "nA"),
        Figure("I(MP3)", "4 units at VSG(MP1)", _table_point(
            pfet, "tt", 27, ref.MIRROR_UNIT.l, p.vsg, VIN - p.veb2, 0), p.i_mp3 * 1e9, "nA"),
        Figure("IB(Q3)", "Gummel-Poon, IE = I0", kit_point, p.ib3 * 1e9, "nA"),
        Figure("I_Q2", "I(MP3) + IB(Q3) - (VEB2 - t)/R_T", "solved with VEB(Q2)", p.i_q2 * 1e9, "nA"),
        Figure("VEB(Q2)", "Gummel-Poon, IE = I_Q2", kit_point, p.veb2 * 1e3, "mV"),
        Figure("IX", f"MP7, {ref.IX_UNIT.w:g} um at VSG(MP1)", _table_point(
            pfet, "tt", 27, seven_l, p.vsg, VIN - p.g, 0), p.ix * 1e9, "nA"),
        Figure("VGS(MN4)", "IX in 16 fingers, 2 units as one device", _table_point(
            nfet, "tt", 27, diode_l, p.g - p.t, p.g - p.t, p.t), (p.g - p.t) * 1e3, "mV"),
        Figure("IC", "MN3 current at the balance with MN2", _table_point(
            nfet, "tt", 27, unit.l, p.g - p.vref, VIN - p.vref, p.vref), p.ic * 1e9, "nA"),
        Figure("IC2", "((2/(n UT gm/ID) - 1)^2 - 1)/4", "MN3 at the point above", inversion(tables, p), ""),
        Figure("t", "alpha VEB2 + (IX + IC) Rp", kit_point, p.t * 1e3, "mV"),
        Figure("VX", "MN3 current = MN2 stack current", "MN2 as one device of L 6.25 um: " + _table_point(
            nfet, "tt", 27, stack_l, p.g - p.t, p.vx, p.t), p.vx * 1e3, "mV"),
        Figure("VX ideal", f"UT ln(1 + K), K = {k:g}", "weak inversion", ut * math.log(1 + k) * 1e3, "mV"),
        Figure("VREF", "alpha VEB2 + (IX + IC) Rp + VX", "tt 27 C", p.vref * 1e3, "mV"),
        Figure("VREF -40 C", "as above", "tt -40 C", points[("tt", -40.0)].vref * 1e3, "mV"),
        Figure("VREF 85 C", "as above", "tt 85 C", points[("tt", 85.0)].vref * 1e3, "mV"),
        Figure("slope", "(VREF(85) - VREF(-40))/125 K", "tt", slope * 1e6, "uV/K"),
        Figure("VREF corners", "ss res high, ff res low", corner_text + " mV at 27 C",
               (max(spread.values()) - min(spread.values())) * 1e3, "mV"),
        Figure("sigma composite", "K/(1+K) sigma(dVT)/n", f"n {sigma['n']:.3f} from the peak gm/ID of MN3",
               sigma["composite"] * 1e3, "mV"),
        Figure("sigma divider", "VEB2 alpha (1 - alpha) sigma(R_D/R_T)", "4.64 %/sqrt(w l) body, heads",
               sigma["divider"] * 1e3, "mV"),
        Figure("sigma tap current", "sigma(IX + IC) Rp", "MP7 and MN4 against MP1 and the composite",
               sigma["tap"] * 1e3, "mV"),
        Figure("sigma VEB2", "alpha UT sigma(I_Q2)/I_Q2", "MP3 against MP1, IS of Q2", sigma["veb"] * 1e3, "mV"),
        Figure("sigma VREF", "root sum of squares", "terms taken as independent", sigma["total"] * 1e3, "mV"),
    ]
    return Sizing(figures, points, {"slope": slope, **{f"sigma_{k}": v for k, v in sigma.items()}})


def inversion(tables: dict[str, Lut], point: Point) -> float:
    nfet = tables["nfet_01v8_lvt"]
    unit = ref.COMPOSITE_UNIT
    arguments = (unit.l, point.g - point.vref, VIN - point.vref, point.vref, point.corner, point.temp)
    ratio = nfet.lookup("gm_id", *arguments) / _peak_gm_id(nfet, unit.l, *arguments[2:])
    return ((2 / ratio - 1) ** 2 - 1) / 4


# report

COLUMNS = ("Figure", "Formula", "Table point", "Value")


def _rows(sizing: Sizing) -> list[tuple[str, str, str, str]]:
    return [(f.name, f.formula, f.point, f"{f.value:.4g} {f.unit}".strip()) for f in sizing.figures]


def text_table(sizing: Sizing) -> str:
    rows = [COLUMNS] + _rows(sizing)
    widths = [max(len(row[column]) for row in rows) for column in range(len(COLUMNS))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def write_report(sizing: Sizing, path: str | Path = REPORT) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    title = "bias_ldo reference sizing"
    lines = [title, "=" * len(title), "",
             "Hand figures of the reference core bias_ref from the gm/ID tables and the kit's model cards, "
             f"at tt, 27 C and VIN {VIN:g} V unless the table point says otherwise. The series units of MN2 "
             "and MN4 are each taken as one device of their summed L, which the table's L grid allows.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [COLUMNS] + _rows(sizing):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path
