import argparse
import subprocess
import sys

from dhora import __version__, kit
from dhora.kit import KitError

# exit status of a command that the kit stops; the layout check gives 2 when it cannot run
KIT_REFUSAL = {"check": 2}

SIGNOFF_CONFIG = {
    "ref": "signoff/bias_ldo.toml",
    "bias_ref": "signoff/bias_ldo.toml",
    "ldo": "signoff/bias_ldo.toml",
    "bias_ldo": "signoff/bias_ldo.toml",
}


def _first_line(error: Exception) -> str:
    return str(error).splitlines()[0] if str(error) else type(error).__name__


def _pending(step: str) -> int:
    print(f"dhora {step}: not built yet (pending in signoff/pending)", file=sys.stderr)
    return 2


def _lut_build(arguments: argparse.Namespace) -> int:
    from dhora import lut

    try:
        written = lut.build(arguments.devices, arguments.corners, arguments.temps,
                            lengths=arguments.lengths, out=arguments.out, jobs=arguments.jobs,
                            progress=lut.terminal_progress)
    except lut.LutError as error:
        if sys.stderr.isatty():
            print(file=sys.stderr)
        print(f"dhora lut build: {_first_line(error)}", file=sys.stderr)
        return 1
    if sys.stderr.isatty():
        print(file=sys.stderr)
    for path in written.values():
        print(path)
    return 0


def _size(arguments: argparse.Namespace) -> int:
    if arguments.block != "ldo":
        return _pending(f"size {arguments.block}")
    from dhora.sizing import hand

    try:
        sizing = hand.size_ref()
    except (hand.SizingError, KitError) as error:
        print(f"dhora size ldo: {error}", file=sys.stderr)
        return 1
    print(hand.text_table(sizing))
    print(f"dhora size ldo: the OTA and output stage are not sized yet (pending in signoff/pending); "
          f"the reference part is written to {hand.write_report(sizing, hand.REPORT)}")
    return 0


def _layout(arguments: argparse.Namespace) -> int:
    try:
        from dhora.layout import blocks
    except ImportError as missing:
        print(f"dhora layout: the block builder cannot be loaded ({missing})", file=sys.stderr)
        return 1
    from dhora.layout.route import RoutingError

    try:
        written = blocks.build(arguments.name, netlist=arguments.netlist)
    except (KitError, blocks.BlockError, RoutingError) as error:
        print(f"dhora layout: {error}", file=sys.stderr)
        return 1
    if written is not None:
        print(written)
    return 0


def _check(arguments: argparse.Namespace) -> int:
    from dhora.layout import blocks, checks

    try:
        cell, groups = blocks.matched_groups(arguments.name)
    except blocks.BlockError as error:
        print(f"dhora check: {error}", file=sys.stderr)
        return 2
    gds = arguments.gds or str(blocks.BUILD / f"{cell}.gds")
    return checks.report(gds, groups)


def _figures(arguments: argparse.Namespace) -> int:
    from dhora.views import figures

    try:
        print(figures.write(arguments.name, arguments.run, arguments.out))
    except figures.FiguresError as error:
        print(f"dhora figures: {error}", file=sys.stderr)
        return 1
    return 0


def _netlist(arguments: argparse.Namespace) -> int:
    from dhora.sizing import ref

    if arguments.name not in ("ref", "bias_ref"):
        print(f"dhora netlist: no schematic generator for {arguments.name!r}; known: ref", file=sys.stderr)
        return 2
    print(ref.write_netlist(arguments.out or ref.NETLIST))
    return 0


def _study(arguments: argparse.Namespace) -> int:
    from dhora import loopstudy

    try:
        page, failed = loopstudy.write(arguments.arrangement, arguments.ref, arguments.jobs, arguments.out)
    except loopstudy.StudyError as error:
        print(f"dhora study loop: {error}", file=sys.stderr)
        return 1
    print(page)
    if failed:
        print(f"dhora study loop: {failed} runs failed; the page lists them", file=sys.stderr)
        return 1
    return 0


def _verify(arguments: argparse.Namespace) -> int:
    command = ["signoff", "run", SIGNOFF_CONFIG[arguments.name]]
    try:
        return subprocess.run(command).returncode
    except FileNotFoundError:
        print("dhora verify: the signoff command is not installed", file=sys.stderr)
        return 127


class _Parser(argparse.ArgumentParser):
    # one line without the usage, as every other refusal of the command gives
    def error(self, message: str):
        self.exit(2, f"{self.prog}: {message}\n")


def _parser() -> argparse.ArgumentParser:
    parser = _Parser(
        prog="dhora",
        description="Sizing, layout and post-layout proof of the SKY130 bias regulator and ring mixer.")
    parser.add_argument("--version", action="version", version=f"dhora {__version__}")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    lut = commands.add_parser("lut", help="gm/ID tables from the kit's models")
    lut_steps = lut.add_subparsers(dest="step", required=True, metavar="STEP")
    build = lut_steps.add_parser("build", help="sweep the devices at every corner and temperature")
    build.add_argument("--devices", required=True, help="comma-separated, e.g. nfet_01v8_lvt,pfet_01v8_lvt")
    build.add_argument("--corners", required=True, help="comma-separated, e.g. tt,ss,ff,sf,fs")
    build.add_argument("--temps", required=True, help="comma-separated degrees C, e.g. -40,27,85")
    build.add_argument("--lengths", help="comma-separated L in um (default: a grid per device inside its model bins)")
    build.add_argument("--out", default="build/lut", help="folder of the tables (default build/lut)")
    build.add_argument("--jobs", type=int, default=1, help="corners run side by side (default 1)")
    build.set_defaults(handler=_lut_build)

    size = commands.add_parser("size", help="gm/ID sizing of a block from its specification")
    size.add_argument("block", choices=["ldo", "mixer"])
    size.add_argument("spec", nargs="?", help="sizing input, e.g. specs/bias_ldo.toml")
    size.set_defaults(handler=_size)

    layout = commands.add_parser("layout", help="draw a block into build/gds/")
    layout.add_argument("name", help="block, e.g. ref")
    layout.add_argument("--netlist", help="schematic to draw from (default cells/CELL.spice)")
    layout.set_defaults(handler=_layout)

    netlist = commands.add_parser("netlist", help="write a block's schematic netlist from its sizes")
    netlist.add_argument("name", help="block, e.g. ref")
    netlist.add_argument("--out", help="netlist to write (default cells/bias_ref.spice)")
    netlist.set_defaults(handler=_netlist)

    check = commands.add_parser("check", help="centroid and guard ring check of a drawn block")
    check.add_argument("name", help="block, e.g. ref")
    check.add_argument("--gds", help="layout to check (default build/gds/CELL.gds)")
    check.set_defaults(handler=_check)

    study = commands.add_parser("study", help="the regulator's loop study on the schematic")
    study_kinds = study.add_subparsers(dest="kind", required=True, metavar="KIND")
    loop = study_kinds.add_parser("loop", help="an arrangement's figures at the study's points")
    loop.add_argument("arrangement", help="tag of cells/study/bias_ldo_TAG.spice, e.g. a1")
    loop.add_argument("--ref", default="bias_ref.spice", help="reference netlist under cells/")
    loop.add_argument("--jobs", type=int, default=2, help="simulations at once")
    loop.add_argument("--out", help="page to write (default doc/loop_study/TAG.rst)")
    loop.set_defaults(handler=_study)

    verify = commands.add_parser("verify", help="run signoff on a block")
    verify.add_argument("name", choices=sorted(SIGNOFF_CONFIG))
    verify.set_defaults(handler=_verify)

    tables = commands.add_parser("figures", help="tables of a signoff run's figures for doc/")
    tables.add_argument("name", help="block, e.g. ref")
    tables.add_argument("--run", help="signoff run folder (default build/signoff/bias_ldo)")
    tables.add_argument("--out", help="page to write (default doc/bias_ref_figures.rst)")
    tables.set_defaults(handler=_figures)

    views = commands.add_parser("views", help="symbol, LEF, Verilog-A model and datasheet")
    views.add_argument("name")
    views.set_defaults(handler=lambda arguments: _pending(f"views {arguments.name}"))
    return parser


def _join_temperatures(argv: list[str]) -> list[str]:
    # argparse takes "--temps -40,27,85" for two options, so the list is bound to its flag
    joined = []
    for argument in argv:
        if joined and joined[-1] == "--temps" and argument.startswith("-"):
            joined[-1] = f"--temps={argument}"
        else:
            joined.append(argument)
    return joined


def _label(arguments: argparse.Namespace) -> str:
    if arguments.command == "lut":
        return f"lut {arguments.step}"
    if arguments.command == "size":
        return f"size {arguments.block}"
    if arguments.command == "study":
        return f"study {arguments.kind}"
    if arguments.command == "views":
        return f"views {arguments.name}"
    return arguments.command


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    arguments = _parser().parse_args(_join_temperatures(argv))

    # every command works on the kit, so a missing or wrong one stops it before any step
    try:
        kit.check()
        return arguments.handler(arguments)
    except KitError as error:
        print(f"dhora {_label(arguments)}: {_first_line(error)}", file=sys.stderr)
        return KIT_REFUSAL.get(arguments.command, 1)


if __name__ == "__main__":
    sys.exit(main())
