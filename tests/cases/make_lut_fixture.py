"""Writes tests/cases/lut_nfet_01v8_lvt_tt27.npz, the small table of the lookup tests.

Run from the project's root: python3 tests/cases/make_lut_fixture.py
"""
import json
import tempfile
from pathlib import Path

import numpy as np

from dhora import lut

FIXTURE = Path(__file__).with_name("lut_nfet_01v8_lvt_tt27.npz")


def main() -> None:
    with tempfile.TemporaryDirectory() as folder:
        written = lut.build(["nfet_01v8_lvt"], ["tt"], [27], lengths=[0.5, 0.7, 1.0], vsb=[0.0, 0.4],
                            grid=lut.Grid(vgs_step=0.05, vds_step=0.3), out=folder)
        with np.load(written["nfet_01v8_lvt"]) as archive:
            arrays = {key: archive[key] for key in archive.files}
    meta = json.loads(str(arrays["meta"]))
    meta["generator"] = "tests/cases/make_lut_fixture.py (dhora lut build, one corner, one temperature)"
    arrays["meta"] = np.array(json.dumps(meta, sort_keys=True))
    with open(FIXTURE, "wb") as handle:
        np.savez(handle, **arrays)
    print(FIXTURE)


if __name__ == "__main__":
    main()
