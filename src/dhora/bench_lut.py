import argparse
import datetime
import functools
import os
import resource
import shlex
import shutil
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

import numpy as np

from dhora import lut, ngspice
from dhora.cli import _join_temperatures

PROGRAM = "python3 -m dhora.bench_lut"
DEFAULT_CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEFAULT_TEMPS = (-40.0, 27.0, 85.0)
DEFAULT_OUT = Path("build/lut_bench")
DEFAULT_REPORT = Path("doc/lut_benchmark.rst")
DEFAULT_JOBS = 2
BOUND = 1e-6
FLOOR = 1e-15
SHOWN = 5


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    plans: tuple[lut.Plan, ...]
    corner: str
    temps: tuple[float, ...]
    folder: Path


@dataclass(frozen=True)
class Timing:
    way: str
    processes: int
    wall: float
    cpu: float


@dataclass(frozen=True)
class Difference:
    relative: float
    device: str
    quantity: str
    index: tuple[int, ...]
    first: float
    second: float


@dataclass
class Result:
    plans: list[lut.Plan]
    corners: tuple[str, ...]
    temps: tuple[float, ...]
    grid: lut.Grid
    grouped: dict[str, dict[str, np.ndarray]]
    split: dict[str, dict[str, np.ndarray]]
    timings: tuple[Timing, Timing]
    jobs: int
    version: str
    date: str

    def point(self, device: str, index: tuple[int, ...]) -> str:
        item = next(p for p in self.plans if p.device == device)
        corner, temp, length, vsb, vds, vgs = index
        return (f"{self.corners[corner]}, {self.temps[temp]:g} C, L {item.lengths[length]:g} um, "
                f"VSB {item.vsb[vsb]:g} V, VDS {self.grid.vds[vds]:g} V, "
                f"VGS {self.grid.vgs[vgs] + item.sweep.vgs_start:g} V")


# comparison

def compare(first, second, where: Callable[[str, tuple[int, ...]], str] | None = None,
            bound: float = BOUND) -> Difference:
    """The greatest relative difference of two sets of tables, {device: {quantity: array}}.

    A difference is taken relative to the larger of the two values, or to FLOOR times the
    quantity's greatest magnitude when that is larger. Raises BenchError when a device,
    quantity or point is missing from either set, or when any point differs by more than bound.
    """
    where = where or (lambda device, index: f"index {index}")
    if set(first) != set(second) or not first:
        raise BenchError(f"the tables hold different devices ({', '.join(sorted(first)) or 'none'} "
                         f"and {', '.join(sorted(second)) or 'none'})")
    worst = None
    failures = []
    for device in sorted(first):
        for name, tables in (("first", first[device]), ("second", second[device])):
            if set(tables) != set(lut.QUANTITIES):
                missing = [q for q in lut.QUANTITIES if q not in tables]
                extra = sorted(set(tables) - set(lut.QUANTITIES))
                raise BenchError(f"{device}: the {name} table lacks {', '.join(missing) or 'nothing'} "
                                 f"and has {', '.join(extra) or 'nothing'} besides")
        for quantity in lut.QUANTITIES:
            a = np.asarray(first[device][quantity], dtype=float)
            b = np.asarray(second[device][quantity], dtype=float)
            if a.shape != b.shape:
                raise BenchError(f"{device} {quantity}: shape {a.shape} against {b.shape}, so a point is missing")
            if a.size == 0:
                raise BenchError(f"{device} {quantity}: the table has no points")
            for name, values in (("first", a), ("second", b)):
                if not np.all(np.isfinite(values)):
                    index = tuple(int(i) for i in np.argwhere(~np.isfinite(values))[0])
                    raise BenchError(f"{device} {quantity}: the {name} table has no value at {where(device, index)}")

            scale = max(np.abs(a).max(), np.abs(b).max())
            denominator = np.maximum(np.maximum(np.abs(a), np.abs(b)), FLOOR * scale)
            relative = np.zeros(a.shape)
            np.divide(np.abs(a - b), denominator, out=relative, where=denominator > 0)
            index = tuple(int(i) for i in np.unravel_index(np.argmax(relative), a.shape))
            found = Difference(float(relative[index]), device, quantity, index, float(a[index]), float(b[index]))
            if worst is None or found.relative > worst.relative:
                worst = found
            over = np.flatnonzero(relative > bound)
            if over.size:
                largest = over[np.argsort(-relative.flat[over], kind="stable")[:SHOWN]]
                points = [tuple(int(i) for i in np.unravel_index(k, a.shape)) for k in largest]
                shown = "; ".join(f"{relative[k]:.3g} at {where(device, k)} ({a[k]:.6g} and {b[k]:.6g})"
                                  for k in points)
                failures.append(f"{device} {quantity}: {len(over)} of {a.size} points differ by more than "
                                f"{bound:g}, the greatest {shown}")
    if failures:
        raise BenchError("the two ways give different tables\n" + "\n".join(failures))
    return worst


# runs

def _children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _execute(way: str, runs: list[Run], library: Path, grid: lut.Grid, jobs: int,
             progress: Callable[[str], None] | None):
    label = None if progress is None else (lambda message: progress(f"{way} {message}"))
    counter = lut._Progress(sum(len(run.temps) for run in runs), label)
    tasks = [functools.partial(lut._run_corner, list(run.plans), run.corner, run.temps, library, grid,
                               run.folder, counter) for run in runs]
    cpu, start = _children_cpu(), time.monotonic()
    results = lut.in_parallel(tasks, jobs)
    wall = time.monotonic() - start
    cpu = _children_cpu() - cpu
    if wall <= 0 or cpu <= 0:
        raise BenchError(f"{way}: no time was recorded for its ngspice processes (wall {wall:g} s, CPU {cpu:g} s)")
    return dict(zip(runs, results)), Timing(way, len(runs), wall, cpu)


def benchmark(devices=tuple(lut.SWEEPS), corners=DEFAULT_CORNERS, temps=DEFAULT_TEMPS, lengths=None,
              out=DEFAULT_OUT, jobs: int = DEFAULT_JOBS, vsb=None, grid: lut.Grid = lut.Grid(),
              progress: Callable[[str], None] | None = None) -> Result:
    """Build the tables grouped as lut.build does, then split one ngspice process per device, L,
    temperature and corner, and time both."""
    if not isinstance(jobs, int) or isinstance(jobs, bool) or jobs < 1:
        raise BenchError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    try:
        plans, corners, temps, library = lut.plan(devices, corners, temps, lengths, vsb)
        grid.check()
        version = ngspice.version()
    except (lut.LutError, ngspice.NgspiceError) as error:
        raise BenchError(str(error)) from None
    date = datetime.date.today().isoformat()

    out = Path(out)
    for way in ("grouped", "split"):
        if (out / way).exists():
            shutil.rmtree(out / way)

    grouped_runs = [Run(tuple(plans), corner, temps, out / "grouped" / corner) for corner in corners]
    split_runs = [Run((replace(item, lengths=(length,), cards=(card,)),), corner, (temp,),
                      out / "split" / corner / item.device / f"l{length:g}_t{temp:g}")
                  for corner in corners for item in plans for length, card in zip(item.lengths, item.cards)
                  for temp in temps]

    try:
        grouped_results, grouped_timing = _execute("grouped", grouped_runs, library, grid, jobs, progress)
        grouped = {item.device: {q: np.stack([grouped_results[run][item.device][q] for run in grouped_runs])
                                 for q in lut.QUANTITIES} for item in plans}
        del grouped_results

        split_results, split_timing = _execute("split", split_runs, library, grid, jobs, progress)
    except lut.LutError as error:
        raise BenchError(str(error)) from None

    # a point that no split run fills stays NaN, so the comparison finds it missing
    split = {}
    for item in plans:
        shape = (len(corners), len(temps), len(item.lengths), len(item.vsb), grid.vds.size, grid.vgs.size)
        split[item.device] = {q: np.full(shape, np.nan, dtype=np.float32) for q in lut.QUANTITIES}
    for run, tables in split_results.items():
        item = run.plans[0]
        where = (corners.index(run.corner), temps.index(run.temps[0]),
                 next(p for p in plans if p.device == item.device).lengths.index(item.lengths[0]))
        for quantity in lut.QUANTITIES:
            split[item.device][quantity][where] = tables[item.device][quantity][0, 0]

    return Result(plans, corners, temps, grid, grouped, split, (grouped_timing, split_timing), jobs,
                  version, date)


# report

def command_line(arguments: list[str]) -> str:
    return " ".join([PROGRAM] + [shlex.quote(argument) for argument in arguments])


def _table(header: list[str], rows: list[list]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines


def _power(value: float) -> str:
    return f"{value:.0e}".replace("e-0", "e-")


def _cpus(allowed: list[int]) -> str:
    return f"{len(allowed)} ({', '.join(str(cpu) for cpu in allowed)})"


def write_report(path, command: str, result: Result, difference: Difference) -> Path:
    grouped, split = result.timings
    cores = os.cpu_count()
    allowed = sorted(os.sched_getaffinity(0))
    lengths = sum(len(item.lengths) for item in result.plans)
    devices = ", ".join(f"{item.device} ({len(item.lengths)} L, {len(item.vsb)} VSB)" for item in result.plans)

    lines = [f".. generated by: {command} (do not edit)", "",
             "gm/ID table build benchmark", "===========================", "",
             "The gm/ID tables were built twice on the same grid in one session. The grouped build runs as "
             "``dhora lut build`` does, with one ngspice process per corner that sweeps every device, L, VSB "
             "and temperature. The split build runs one ngspice process per device, L, temperature and corner. "
             f"Both builds ran up to {result.jobs} ngspice processes at a time and gave the same tables.", ""]
    lines += _table(["Build", "ngspice processes", "Wall s", "CPU s"],
                    [[timing.way, timing.processes, f"{timing.wall:.1f}", f"{timing.cpu:.1f}"]
                     for timing in (grouped, split)])
    lines += ["",
              f"The split build took {split.wall / grouped.wall:.2f} times the wall time and "
              f"{split.cpu / grouped.cpu:.2f} times the CPU time of the grouped build. Wall time runs from the "
              "start of the first ngspice process to the reading of the last raw file. CPU time is the user "
              "and system time of the ngspice processes alone, without the reading of their raw files.", "",
              "Run", "---", ""]
    lines += _table(["Item", "Value"], [
        ["Date", result.date],
        ["Cores of the machine", cores],
        ["CPUs allowed to the run", _cpus(allowed)],
        ["Simulator", result.version],
        ["Devices", devices],
        ["Lengths in all", lengths],
        ["VGS and VDS points", f"{result.grid.vgs.size} and {result.grid.vds.size}"],
        ["Corners", ", ".join(result.corners)],
        ["Temperatures", ", ".join(f"{temp:g} C" for temp in result.temps)],
        ["Greatest relative difference", f"{difference.relative:.3g} ({difference.device} {difference.quantity})"],
    ])
    lines += ["",
              "The relative difference of a point is taken to the larger of its two values, or to "
              f"{_power(FLOOR)} of the quantity's greatest magnitude when that is larger. The benchmark fails "
              f"and writes no report when any point of any quantity differs by more than {_power(BOUND)}, or when "
              "a table lacks a point.", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(f".{path.name}.partial")
    scratch.write_text("\n".join(lines))
    os.replace(scratch, path)
    return path


# command line

def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog=PROGRAM,
        description="Time the gm/ID table build grouped (one ngspice process per corner) against split "
                    "(one per device, L, temperature and corner) and check that both give the same tables.")
    parser.add_argument("--jobs", type=int, default=DEFAULT_JOBS,
                        help=f"ngspice processes side by side in both builds (default {DEFAULT_JOBS})")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help=f"run folders (default {DEFAULT_OUT})")
    parser.add_argument("--report", default=str(DEFAULT_REPORT), help=f"page to write (default {DEFAULT_REPORT})")
    parser.add_argument("--devices", default=",".join(lut.SWEEPS), help="comma-separated (default every device)")
    parser.add_argument("--corners", default=",".join(DEFAULT_CORNERS),
                        help=f"comma-separated (default {','.join(DEFAULT_CORNERS)})")
    parser.add_argument("--temps", default=",".join(f"{t:g}" for t in DEFAULT_TEMPS),
                        help=f"comma-separated degrees C (default {','.join(f'{t:g}' for t in DEFAULT_TEMPS)})")
    parser.add_argument("--lengths", help="comma-separated L in um (default: each device's own grid)")
    return parser


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = _parser()
    arguments = parser.parse_args(_join_temperatures(argv))
    if arguments.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {arguments.jobs}")
    try:
        result = benchmark(arguments.devices, arguments.corners, arguments.temps, arguments.lengths,
                           arguments.out, arguments.jobs, progress=lut.terminal_progress)
    except BenchError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    if sys.stderr.isatty():
        print(file=sys.stderr)

    # the figures are printed before the check, so a failed comparison still shows what was timed
    grouped, split = result.timings
    for timing in result.timings:
        print(f"{timing.way}: {timing.processes} ngspice processes, wall {timing.wall:.1f} s, CPU {timing.cpu:.1f} s")
    print(f"split / grouped: wall {split.wall / grouped.wall:.2f}, CPU {split.cpu / grouped.cpu:.2f}")
    try:
        difference = compare(result.grouped, result.split, result.point)
    except BenchError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    print(f"greatest relative difference {difference.relative:.3g} ({difference.device} {difference.quantity} "
          f"at {result.point(difference.device, difference.index)})")
    print(write_report(arguments.report, command_line(argv), result, difference))
    return 0


if __name__ == "__main__":
    sys.exit(main())
