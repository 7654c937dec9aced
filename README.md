# DHORA

DHORA sizes, lays out and proves after layout two analog blocks of a 2.4 GHz Doppler radar front end on SKY130 (sky130A). The first is the on-chip bias regulator `bias_ldo`, which takes 1.8 V and delivers a 1.0 V rail, a 0.5 V tap and a bias current for the mixer. The second is the double-balanced resistive ring mixer `ring_mixer`, whose four nfet_01v8_lvt switches are biased from the regulator's tap. DHORA is a Python package with one command, `dhora`, and the same steps can be called from Python.

## Set-up

On a fresh machine, the whole CI job (install, tests, build, sign-off) is run with:

```
bash .ci/run
```

The tests alone are run with:

```
python3 -m pip install -e '.[test]' && make test
```

## Commands

| Command | Action |
| --- | --- |
| `make` | Builds the gm/ID tables (`build/lut/`) when they are missing or older than their sources, draws `build/gds/bias_ref.gds` from the committed schematic with `dhora layout ref`, and runs the layout check on it (`dhora check ref`) |
| `make tables` | Builds the gm/ID tables alone, with `--jobs` set to the machine's core count (`JOBS=N` sets it) |
| `make test` | Builds the gm/ID tables if they are missing or stale, then runs the test suite (`python3 -m pytest -q`), since the hand figures of `dhora size ldo` are tested on them |
| `make signoff` | Runs `signoff run signoff/bias_ldo.toml` on what was built |
| `make clean` | Removes the built layouts, tables and sign-off runs |
| `dhora lut build --devices ... --corners ... --temps ...` | gm/ID tables from the kit's models, one ngspice process per corner, into `build/lut/DEVICE.npz`; `--lengths` (um) replaces the default L grid, `--out` sets the folder and `--jobs` the corners run side by side (doc/lut.rst) |
| `python3 -m dhora.bench_lut --jobs 2` | Times the table build against one ngspice process per device, L and temperature, checks that both give the same tables and writes `doc/lut_benchmark.rst` (about 45 minutes on two cores; not part of CI) |
| `dhora netlist ref` | Writes the schematic `cells/bias_ref.spice` from the sizes in `dhora.sizing.ref`. The schematic is committed, and `make` does not write it |
| `signoff sim signoff/vref_study.toml BENCH --schematic` | The VREF study's runs, at the specification's corners and two crossings; `-D schematic=study/bias_ref_attemptN.spice` runs an earlier attempt (doc/vref_study.rst) |
| `signoff sim signoff/loop_study.toml BENCH --schematic -D arr=TAG` | The regulator's benches (`dc`, `loop`, `psrr`, `step`, `startup`, `leak`) on the loop study's arrangement `cells/study/bias_ldo_TAG.spice`; `-D ref=study/bias_ref_mn3v1.spice` runs it on the reference variant with MN3's drains on V1 (doc/loop_study.rst) |
| `dhora study loop TAG` | Runs every bench of the loop study at its six points for arrangement TAG and writes the table `doc/loop_study/TAG.rst`; `--ref` picks the reference netlist, `--jobs` the runs side by side. A failed run is marked in the table and gives exit 1 |
| `dhora layout NAME` | Draws a block from its schematic netlist into `build/gds/` (`ref` reads `cells/bias_ref.spice` and gives `bias_ref.gds`); `--netlist FILE` draws from another netlist (doc/layout.rst) |
| `dhora check NAME` | Centroid and guard ring check of the matched groups in a drawn block, with the groups that the block's floorplan declares (doc/layout_check.rst) |
| `dhora figures NAME` | Writes the figures page of a block (`doc/bias_ref_figures.rst`) from the last sign-off run |
| `dhora verify NAME` | Runs `signoff run signoff/bias_ldo.toml` for `ref`, `bias_ref`, `ldo` or `bias_ldo`, with its output and exit code |
| `dhora size ldo` | Hand figures of the reference core from the gm/ID tables and the kit's model cards, as a table and as `build/sizing/bias_ldo_ref.rst`; the OTA and output stage are not sized yet, and `dhora size mixer` is not built yet |
| `dhora views NAME` | Symbol, LEF, Verilog-A model and datasheet (not built yet) |

A step that is not built yet prints one line on stderr and exits with 2. Its row is listed in `signoff/pending`. Every command first checks `PDK_ROOT`, `PDK` and the kit's model and layer files. An unset `PDK_ROOT`, a kit other than sky130A, a missing kit file or an unknown block name stops it with one line on stderr and a non-zero exit.

The same steps are Python calls. The tables are built with `Lut.build(devices, corners, temps)` and read with `Lut.load("nfet_01v8_lvt")` from `dhora.lut`, and looked up with `lookup()` at a bias point or `lookup_gmid()` at an inversion level. `export_mat()` writes one corner and temperature in the gm/ID starter kit's .mat layout, which pygmid opens.

## Tools

| Tool | Use |
| --- | --- |
| ngspice | Every simulation, in batch mode with one thread a run |
| numpy, scipy | Tables and raw files; scipy writes the .mat export |
| pygmid | Test only: the round trip of the .mat export (installed from PyPI by `.[test]`) |
| magic | Parasitic extraction, run by signoff |
| netgen | LVS, run by signoff |
| klayout | Layout generation (`klayout.db`) and the kit's DRC deck |
| sky130A | The process kit, found at `$PDK_ROOT/sky130A` |
| signoff | The sign-off command installed on the machine |

The sign-off verdict is the last line that `signoff` prints. Only `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that every failure is an item listed in `signoff/pending`.
