import os
import re
import shutil
import subprocess
from pathlib import Path

TIMEOUT_SECONDS = 1800
LOG_NAME = "ngspice.log"
TAIL_LINES = 30

# hsa makes ngspice bin the kit's models on the width of one finger, and noacct drops
# the closing resource table, whose "Stack = 0 bytes." would read as a garbled figure
SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set noacct
"""

_FIGURE = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*?)\s*$")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^({_NUMBER})((?:\s+\w+=\s*{_NUMBER})*)$")
_ERROR = re.compile(
    r"^\s*(?:error|fatal)\b|simulation interrupted|no simulations run|undefined parameter"
    r"|cannot compute|timestep too small|aborted|failed!",
    re.IGNORECASE | re.MULTILINE)


class NgspiceError(RuntimeError):
    pass


def _tail(text: str) -> str:
    return "\n".join(text.splitlines()[-TAIL_LINES:])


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


def run(deck: str | Path, folder: str | Path) -> dict[str, float]:
    """Run a deck (netlist text, or the path of a deck file) with ngspice -b in folder.

    The log is kept as folder/ngspice.log. Raises NgspiceError when ngspice is missing,
    exits non-zero, prints an error, runs past TIMEOUT_SECONDS or prints a garbled figure.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise NgspiceError("ngspice is not on PATH")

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
    try:
        result = subprocess.run([executable, "-b", str(deck_path)], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace",
                                timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired as expired:
        output = expired.output or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log_path.write_text(output)
        raise NgspiceError(f"ngspice ran past {TIMEOUT_SECONDS} s on {deck_path}\n{_tail(output)}") from None

    log = result.stdout
    log_path.write_text(log)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with {result.returncode} on {deck_path} "
                           f"(log {log_path})\n{_tail(log)}")
    error = _ERROR.search(log)
    if error:
        line = log[:error.start()].count("\n") + 1
        raise NgspiceError(f"ngspice printed an error at log line {line} on {deck_path} "
                           f"(log {log_path})\n{_tail(log)}")
    try:
        return parse_figures(log)
    except NgspiceError as garbled:
        raise NgspiceError(f"{garbled} (log {log_path})") from None
