CI timing
=========

CI runs ``.ci/run``, which installs the package, runs the tests, builds the gm/ID tables and every layout, runs ``signoff run`` on each configuration and prints ``signoff/pending``. It must end within 60 minutes on a two-core machine. The times below were taken on 2026-12-23 from a fresh clone of main at 5e662ad, with an empty HOME, restricted to two cores of an eight-core machine, with bias_ref as the only drawn cell. The Python packages were already installed in the interpreter that the run used, so the installation step took only seconds.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - make test
     - make
     - signoff run
     - Whole run
   * - ``HOME=<empty> taskset -c 2,3 bash .ci/run``
     - 2
     - 385 s
     - 26 s
     - 234 s
     - 650 s

``make test`` builds the gm/ID tables first, since the hand figures of the reference are tested on them, so ``make`` finds them up to date. The tables took 157 s of it: five ngspice processes of one corner each, two at a time, each sweeping 414 device instances at three temperatures. The test suite took 226 s (825 passed, 5 listed misses). Of the sign-off run, the three planted faults take 137 s and the specification's benches 96 s, since each redraws and reroutes the layout in a copy of the project. The regulator's step and start-up transients, which the design review names as the largest share of CI, are not built yet, so these times say nothing about the regulator's final CI.
