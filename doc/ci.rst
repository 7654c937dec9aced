CI timing
=========

CI runs ``.ci/run``, which installs the package, runs the tests, builds every layout, runs ``signoff run`` on each configuration and prints ``signoff/pending``. It must end within 60 minutes on a two-core machine. The times below were taken on 2026-12-22 from a fresh clone of main with an empty HOME, with bias_ref as the only drawn cell.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - make test
     - make
     - signoff run
     - Whole run
   * - ``HOME=<empty> bash .ci/run``
     - 8
     - 22 s
     - 5 s
     - 23 s
     - 55 s
   * - ``HOME=<empty> taskset -c 0,1 bash .ci/run``
     - 2
     - 18 s
     - 4 s
     - 30 s
     - 58 s

``taskset -c 0,1 signoff run -j 2 signoff/bias_ldo.toml`` alone took 27 s. Of the sign-off run, the two planted faults take about 18 s, since each rebuilds the layout in a copy of the project. The reference benches are 45 operating points and 15 start-up transients on the extracted netlist, and they take about 4 s on eight cores. The regulator's step and start-up transients, which the design review names as the largest share of CI, are not built yet, so these times say nothing about the regulator's final CI.
