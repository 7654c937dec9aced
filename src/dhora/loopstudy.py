"""The regulator's loop study: each arrangement's figures at the study's points, by signoff sim."""

import hashlib
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path("signoff/loop_study.toml")
WORK = Path("build/loop_study")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    corner: str
    vdd: float
    temp: float


POINTS = (
    Point("P1", "sf", 1.7, -40),
    Point("P2", "fs", 1.9, 85),
    Point("P3", "tt", 1.8, 27),
    Point("P4", "tt", 1.8, 85),
    Point("P5", "ss", 1.7, -40),
    Point("P6", "ff", 1.9, 85),
)

# the quiescent row's binding point
BUDGET_POINT = Point("fs27", "fs", 1.9, 27)

# bench, the loads it runs at (None: the bench has no load), and the figures kept
RUNS = (
    ("dc", (0.0, 3e-3), ("vout", "iq_ua")),
    ("leak", (None,), ("headroom_mv", "leak_ua")),
    ("loop", (0.0, 3e-4, 3e-3), ("pm_deg", "gm_db", "f_cross_hz")),
    ("psrr", (0.0, 3e-3), ("psrr_10k_db", "psrr_hf_min_db")),
    ("step", (None,), ("undershoot_mv", "overshoot_mv")),
    ("startup", (None,), ("vout", "vout_peak")),
)

# table rows: label, bench, load, figure, scale, digits
ROWS = (
    ("VOUT at 0 mA (V)", "dc", 0.0, "vout", 1, 0, 4),
    ("VOUT at 3 mA (V)", "dc", 3e-3, "vout", 1, 0, 4),
    ("Input current at 0 mA (uA)", "dc", 0.0, "iq_ua", 1, 0, 1),
    ("Input current at 3 mA, less the load (uA)", "dc", 3e-3, "iq_ua", 1, -3000, 1),
    ("Pass gate below VIN, VOUT held at 1.05 V (mV)", "leak", None, "headroom_mv", 1, 0, 0),
    ("Pass leakage, VOUT held at 1.05 V (uA)", "leak", None, "leak_ua", 1, 0, 2),
    ("Phase margin at 0 mA (deg)", "loop", 0.0, "pm_deg", 1, 0, 1),
    ("Phase margin at 0.3 mA (deg)", "loop", 3e-4, "pm_deg", 1, 0, 1),
    ("Phase margin at 3 mA (deg)", "loop", 3e-3, "pm_deg", 1, 0, 1),
    ("Crossing at 0 mA (MHz)", "loop", 0.0, "f_cross_hz", 1e-6, 0, 3),
    ("Crossing at 3 mA (MHz)", "loop", 3e-3, "f_cross_hz", 1e-6, 0, 3),
    ("Gain margin at 0 mA (dB)", "loop", 0.0, "gm_db", 1, 0, 1),
    ("Gain margin at 3 mA (dB)", "loop", 3e-3, "gm_db", 1, 0, 1),
    ("Undershoot, 0.1 to 3 mA in 100 ns (mV)", "step", None, "undershoot_mv", 1, 0, 1),
    ("Overshoot, 3 to 0.1 mA in 100 ns (mV)", "step", None, "overshoot_mv", 1, 0, 1),
    ("PSRR at 10 kHz, 0 mA (dB)", "psrr", 0.0, "psrr_10k_db", 1, 0, 1),
    ("PSRR at 10 kHz, 3 mA (dB)", "psrr", 3e-3, "psrr_10k_db", 1, 0, 1),
    ("Least PSRR 1 MHz to 3 GHz, 0 mA (dB)", "psrr", 0.0, "psrr_hf_min_db", 1, 0, 1),
    ("Least PSRR 1 MHz to 3 GHz, 3 mA (dB)", "psrr", 3e-3, "psrr_hf_min_db", 1, 0, 1),
    ("VOUT 200 us after a 10 us ramp (V)", "startup", None, "vout", 1, 0, 4),
    ("Highest VOUT from the ramp's start (V)", "startup", None, "vout_peak", 1, 0, 4),
)

_RESULT = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: [\w.]+=[-+\w.]+)*): (?P<rest>.*)$")
_FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>[-+0-9.eE]+|nan|inf|-inf)$")


def parse(bench: str, corner: str, output: str) -> dict[tuple, dict[str, float]]:
    """Figures of every result line of bench at corner in signoff sim's output, keyed by their
    (name, value) conditions; a result line that holds no figure (a failed run) raises."""
    results = {}
    for line in output.splitlines():
        found = _RESULT.match(line.strip())
        if not found or found["bench"] != bench or found["corner"] != corner:
            continue
        conditions = tuple(sorted(tuple(item.split("=", 1)) for item in found["at"].split()))
        figures = {}
        for item in found["rest"].split(", "):
            figure = _FIGURE.match(item.strip())
            if figure is None:
                raise StudyError(f"{bench} at {corner}{found['at']}: no figures in {found['rest']!r}")
            value = float(figure["value"])
            if not math.isfinite(value):
                raise StudyError(f"{bench} at {corner}{found['at']}: {figure['name']} is {value}")
            figures[figure["name"]] = value
        results[conditions] = figures
    if not results:
        raise StudyError(f"{bench} at {corner}: signoff sim printed no result line")
    return results


def netlist_lines(netlist: Path) -> list[str]:
    """Lines of a netlist and of every file that it includes, each file once."""
    lines, seen, files = [], set(), [Path(netlist)]
    while files:
        path = files.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise StudyError(f"{path}: no such netlist")
        for line in path.read_text().splitlines():
            include = re.match(r"^\.include\s+(\S+)", line, re.I)
            if include:
                files.append(path.parent / include[1].strip("\"'"))
            lines.append(line)
    return lines


def pass_fingers(netlist: Path) -> int:
    """Pass device fingers XMPASS_1 to _N in an arrangement's netlist or the files it includes."""
    names = set()
    for line in netlist_lines(netlist):
        device = re.match(r"^XMPASS_(\d+)\s", line, re.I)
        if device:
            names.add(int(device[1]))
    if not names or names != set(range(1, max(names) + 1)):
        raise StudyError(f"{netlist}: the pass device must be XMPASS_1 to XMPASS_N, found {sorted(names)}")
    return max(names)


def config_copy(name: str, folder: Path = WORK, source: Path = CONFIG) -> Path:
    """The study's configuration under another name, so that its runs get folders of their own."""
    text, count = re.subn(r'^name = "loop_study"$', f'name = "{name}"', Path(source).read_text(), flags=re.M)
    if count != 1:
        raise StudyError(f"{source} has no name line to rename")
    config = Path(folder) / f"{name}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(text)
    return config


def _conditions(point: Point, load, extra=()) -> tuple:
    items = [("temp", f"{float(point.temp)}"), ("vdd", f"{point.vdd}"), *extra]
    if load is not None:
        items.append(("iload", f"{load}"))
    return tuple(sorted(items))


def _command(config: Path, bench: str, point: Point, loads, arr: str, ref: str, extra=()) -> list[str]:
    command = ["signoff", "sim", str(config), bench, "--schematic", "-D", f"arr={arr}", "-D", f"ref={ref}",
               "--corner", point.corner, "--at", f"vdd={point.vdd}", "--at", f"temp={point.temp}"]
    for key, value in extra:
        command += ["--at", f"{key}={value}"]
    if loads != (None,):
        command += ["--at", "iload=" + ",".join(f"{load}" for load in loads)]
    return command


def _job(arr: str, ref: str, bench: str, point: Point, loads, figures):
    # a configuration of its own name, since runs of one name share a folder
    config = config_copy(f"loop_{arr}_{bench}_{point.name}")
    extra = ()
    if bench == "leak":
        extra = (("fingers", f"{float(pass_fingers(Path('cells/study') / f'bias_ldo_{arr}.spice'))}"),)
    command = _command(config, bench, point, loads, arr, ref, extra)
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("the signoff command is not installed") from None
    results = parse(bench, point.corner, done.stdout)
    kept, missing = {}, []
    for load in loads:
        conditions = _conditions(point, load, extra)
        if conditions not in results:
            raise StudyError(f"{bench} at {point.name} ({point.corner}): no result at {dict(conditions)}")
        for figure in figures:
            if figure in results[conditions]:
                kept[(bench, point.name, load, figure)] = results[conditions][figure]
            else:
                printed = ", ".join(f"{name}={value:g}" for name, value in results[conditions].items())
                missing.append(f"{bench} at {point.name}: {figure} is missing at {dict(conditions)} "
                               f"(printed: {printed})")
    return kept, missing


def run(arr: str, ref: str = "bias_ref.spice", jobs: int = 2) -> dict:
    """Every bench of the study at every point for arrangement arr, with the budget point's input current."""
    work = [(bench, point, loads, figures) for bench, loads, figures in RUNS for point in POINTS]
    work.append(("dc", BUDGET_POINT, (0.0,), ("iq_ua",)))
    figures, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(_job, arr, ref, *item) for item in work]
        for future in futures:
            try:
                kept, missing = future.result()
                figures.update(kept)
                failures += missing
            except StudyError as error:
                failures.append(str(error))
    return {"figures": figures, "failures": failures}


def _digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def table(arr: str, ref: str, result: dict) -> str:
    """An rst page of the arrangement's figures; a failed run shows as 'failed' and is listed."""
    figures, failures = result["figures"], result["failures"]
    netlist = Path("cells/study") / f"bias_ldo_{arr}.spice"
    reference = Path("cells") / ref
    lines = [f".. generated by dhora study loop {arr} --ref {ref}; rerun it, never edit",
             "",
             f".. list-table:: Arrangement {arr} (bias_ldo_{arr}.spice {_digest(netlist)}, "
             f"{reference.name} {_digest(reference)}), schematic",
             "   :header-rows: 1",
             "",
             "   * - Figure"]
    for point in POINTS:
        lines.append(f"     - {point.name} ({point.corner}, {point.vdd} V, {point.temp:g} C)")
    for label, bench, load, figure, scale, offset, digits in ROWS:
        lines.append(f"   * - {label}")
        for point in POINTS:
            value = figures.get((bench, point.name, load, figure))
            lines.append("     - failed" if value is None else f"     - {value * scale + offset:.{digits}f}")
    budget = figures.get(("dc", BUDGET_POINT.name, 0.0, "iq_ua"))
    lines += ["",
              "Input current at no load, fs 27 C 1.9 V: "
              + ("failed" if budget is None else f"{budget:.1f} uA") + "."]
    if failures:
        lines += ["", "Runs that failed:", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def write(arr: str, ref: str = "bias_ref.spice", jobs: int = 2, out: Path | None = None) -> tuple[Path, int]:
    """Runs the study for arr and writes its page; returns the page and the number of failed runs."""
    if not (Path("cells/study") / f"bias_ldo_{arr}.spice").is_file():
        raise StudyError(f"no arrangement cells/study/bias_ldo_{arr}.spice")
    if not (Path("cells") / ref).is_file():
        raise StudyError(f"no reference netlist cells/{ref}")
    result = run(arr, ref, jobs)
    out = Path(out) if out else Path("doc/loop_study") / f"{arr}.rst"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(table(arr, ref, result))
    return out, len(result["failures"])
