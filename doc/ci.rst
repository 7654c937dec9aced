CI timing
=========

CI runs ``.ci/run``, which installs the package, runs the tests, builds the gm/ID tables and every layout, runs ``signoff run`` on each configuration and prints ``signoff/pending``. It must end within 60 minutes on a two-core machine. The times below were taken on 2026-12-23 from a fresh clone of main, in a new Python virtual environment with an empty HOME, restricted to two cores of an eight-core machine, with bias_ref as the only drawn cell.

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
     - 382 s
     - 26 s
     - 178 s
     - 612 s

``make test`` builds the gm/ID tables first, since the hand figures of the reference are tested on them, so ``make`` finds them up to date. The tables took 171 s of it: five ngspice processes of one corner each, two at a time, each sweeping 414 device instances at three temperatures. The test suite took 207 s, and the rest of the whole run is the installation of the Python packages. Of the sign-off run, the three planted faults take 111 s, since each redraws and reroutes the layout in a copy of the project. The regulator's step and start-up transients, which the design review names as the largest share of CI, are not built yet, so these times say nothing about the regulator's final CI.
