import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

TIMEOUT_SECONDS = 1800
LOG_NAME = "ngspice.log"
TAIL_LINES = 30

# hsa makes ngspice bin the kit's models on the width of one finger and take each bin as
# lmin <= L < lmax, as kit.check_size does, and noacct drops the closing resource table,
# whose "Stack = 0 bytes." would read as a garbled figure
BEHAVIOR = "hsa"
BEHAVIOR_NOTE = "Compatibility modes selected: hs a"
SPICEINIT = f"""\
set num_threads=1
set ngbehavior={BEHAVIOR}
set ng_nomodcheck
set noacct
"""

_FIGURE = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*?)\s*$")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^({_NUMBER})((?:\s+\w+=\s*{_NUMBER})*)$")
# blanks only, since \s would run the match back over empty lines and blame the wrong line
_ERROR = re.compile(
    r"^[ \t]*(?:error|fatal)\b|simulation interrupted|no simulations run|undefined parameter"
    r"|cannot compute|timestep too small|aborted|failed!",
    re.IGNORECASE | re.MULTILINE)


class NgspiceError(RuntimeError):
    pass


def _tail(text: str) -> str:
    return "\n".join(text.splitlines()[-TAIL_LINES:])


def _cause(log: str, match: re.Match) -> str:
    """The log line of an error match, with the reason when ngspice gives it on a line of its own."""
    lines = log[log.rfind("\n", 0, match.start()) + 1:].splitlines()
    cause = lines[0].strip()
    # "Error on line N or its substitute:" is followed by the indented card, then the reason
    if cause.endswith(":"):
        reason = next((line.strip() for line in lines[1:] if line.strip() and not line[0].isspace()), "")
        cause = f"{cause} {reason}".strip()
    return cause


def parse_figures(text: str) -> dict[str, float]:
    """Figures printed as 'name = number', with ngspice's at=, from=, targ= pairs allowed after it."""
    figures: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value = _VALUE.match(rest)
        if not value:
            raise NgspiceError(f"line {number} looks like a figure but does not parse: {line.strip()!r}")
        figure = float(value.group(1))
        if name in figures and figures[name] != figure:
            raise NgspiceError(f"figure {name} is printed twice with different values "
                               f"({figures[name]:g} and {figure:g})")
        figures[name] = figure
    return figures


def _executable() -> str:
    executable = shutil.which("ngspice")
    if executable is None:
        raise NgspiceError("ngspice is not on PATH")
    return executable


def run(deck: str | Path, folder: str | Path) -> dict[str, float]:
    """Run a deck (netlist text, or the path of a deck file) with ngspice -b in folder.

    The log is kept as folder/ngspice.log. Raises NgspiceError when ngspice is missing,
    exits non-zero, prints an error, runs past TIMEOUT_SECONDS or prints a garbled figure.
    """
    log = execute(deck, folder)
    try:
        return parse_figures(log)
    except NgspiceError as garbled:
        raise NgspiceError(f"{garbled} (log {Path(folder).resolve() / LOG_NAME})") from None


def execute(deck: str | Path, folder: str | Path, on_line: Callable[[str], None] | None = None) -> str:
    """Run a deck as run() does and return its log, calling on_line with each line as it comes."""
    executable = _executable()

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if isinstance(deck, Path):
        if not deck.is_file():
            raise NgspiceError(f"deck {deck} is missing")
        deck_path = deck.resolve()
    else:
        deck_path = folder / "deck.sp"
        deck_path.write_text(deck)

    # one thread a run, since several runs share the machine's cores
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = folder / LOG_NAME
    lines = []
    with subprocess.Popen([executable, "-b", str(deck_path)], cwd=folder, env=environment,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace") as process:
        timer = threading.Timer(TIMEOUT_SECONDS, process.kill)
        timer.start()
        try:
            for line in process.stdout:
                lines.append(line)
                if on_line is not None:
                    on_line(line)
            returncode = process.wait()
        finally:
            timed_out = not timer.is_alive()
            timer.cancel()
            if process.poll() is None:
                process.kill()

    log = "".join(lines)
    log_path.write_text(log)
    error = _ERROR.search(log)
    cause = f": {_cause(log, error)}" if error else ""
    if timed_out:
        raise NgspiceError(f"ngspice ran past {TIMEOUT_SECONDS} s on {deck_path}\n{_tail(log)}")
    if returncode != 0:
        raise NgspiceError(f"ngspice exited with {returncode} on {deck_path}{cause} "
                           f"(log {log_path})\n{_tail(log)}")
    if error:
        line = log[:error.start()].count("\n") + 1
        raise NgspiceError(f"ngspice printed an error at log line {line} on {deck_path}{cause} "
                           f"(log {log_path})\n{_tail(log)}")

    # without the note ngspice has not read the .spiceinit, and would bin the models otherwise
    if BEHAVIOR_NOTE not in log:
        raise NgspiceError(f"ngspice did not print '{BEHAVIOR_NOTE}' on {deck_path}, so it ran without "
                           f"ngbehavior={BEHAVIOR} (log {log_path})")
    return log


def version() -> str:
    """The version that ngspice prints of itself, such as 'ngspice-45'."""
    executable = _executable()
    result = subprocess.run([executable, "-v"], stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, errors="replace", timeout=60)
    match = re.search(r"ngspice-[\w.+-]+", result.stdout)
    if result.returncode != 0 or not match:
        raise NgspiceError(f"ngspice -v printed no version (exit {result.returncode})")
    return match.group(0)


# binary raw files

@dataclass
class Raw:
    title: str
    plot: str
    names: list[str]
    data: np.ndarray

    def __post_init__(self):
        self.columns = {name: column for column, name in enumerate(self.names)}

    def __getitem__(self, name: str) -> np.ndarray:
        if name not in self.columns:
            raise NgspiceError(f"vector {name} is not in the raw file")
        return self.data[:, self.columns[name]]


_RAW_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")


def read_raw(path: str | Path) -> Raw:
    """One real plot of an ngspice binary raw file, with vectors named as saved.

    A vector saved as i(@m1[id]) or v(@m1[vth]) is named @m1[id] or @m1[vth]. A header that
    is not understood, a complex or padded plot, more than one plot, or data of the wrong
    length raises NgspiceError.
    """
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"raw file {path} is missing")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise NgspiceError(f"{path}: no 'Binary:' section, so it is not a binary raw file")
    try:
        header = content[:marker].decode("ascii")
    except UnicodeDecodeError:
        raise NgspiceError(f"{path}: the header is not text") from None

    fields: dict[str, str] = {}
    names: list[str] = []
    lines = header.splitlines()
    if "Variables:" not in lines:
        raise NgspiceError(f"{path}: the header has no 'Variables:' line")
    split = lines.index("Variables:")
    for line in lines[:split]:
        key, colon, value = line.partition(":")
        if not colon or key not in _RAW_KEYS + ("Command", "Option"):
            raise NgspiceError(f"{path}: header line {line!r} is not understood")
        fields[key] = value.strip()
    missing = [key for key in ("Plotname", "Flags", "No. Variables", "No. Points") if key not in fields]
    if missing:
        raise NgspiceError(f"{path}: the header has no {', '.join(missing)}")
    if fields["Flags"].split() != ["real"]:
        raise NgspiceError(f"{path}: flags {fields['Flags']!r}, only a real unpadded plot is read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except ValueError:
        raise NgspiceError(f"{path}: variable or point count is not a number") from None

    for number, line in enumerate(lines[split + 1:]):
        words = line.split()
        if len(words) < 3 or words[0] != str(number):
            raise NgspiceError(f"{path}: variable line {line!r} is not understood")
        name = words[1]
        wrapped = re.fullmatch(r"[iv]\((@.+)\)", name)
        names.append(wrapped.group(1) if wrapped else name)
    if len(names) != count:
        raise NgspiceError(f"{path}: {len(names)} variables listed, the header says {count}")
    if len(set(names)) != len(names):
        raise NgspiceError(f"{path}: a variable is listed twice")

    body = content[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) != expected:
        raise NgspiceError(f"{path}: {len(body)} bytes of data where {count} variables of "
                           f"{points} points need {expected}, so the file is cut short or has a second plot")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise NgspiceError(f"{path}: the data holds a value that is not finite")
    return Raw(fields.get("Title", ""), fields["Plotname"], names, data)
