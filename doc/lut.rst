gm/ID tables
============

The gm/ID tables hold the operating point of one finger of every device that DHORA sizes, swept over its gate, drain and bulk voltages at every process corner and temperature. Every sizing step reads them through the class ``Lut`` in ``dhora.lut``. They are built from the kit's combined model library (``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``) by::

    dhora lut build --devices nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt --corners tt,ss,ff,sf,fs --temps -40,27,85

``make`` runs this command (``make tables``), and CI builds the tables from source on every landing, since they are inputs of every generated netlist. The tables are written to ``build/lut/DEVICE.npz`` and are never committed.

Build
-----

Each corner is one ngspice process, which loads the models once. Its netlist holds one instance of every device at every L and every VSB of the grid, each with its own bulk source. The drains share one source and the gates another, and one two-dimensional DC sweep (VGS inside, VDS outside) measures every instance at once. ``option temp`` steps the temperatures inside the same process, and each temperature is written as a binary raw file, which is read with numpy. Every drain sits 1 nV above the swept VDS. At exactly 0 V the solver leaves a residue of either sign, and BSIM4 then exchanges source and drain. Without the offset, a run of the benchmark below (``python3 -m dhora.bench_lut --jobs 2`` on 2026-12-23) found cgs at VDS = 0 up to 3 % apart between decks that held different sets of devices. A pfet is swept in its own polarity through two inverting controlled sources on the shared gate and drain, so its gate and drain go negative and its bulk positive. The native device's gate is offset by -0.3 V through a controlled source of its own.

Corners run side by side up to ``--jobs`` (default 1; ``make`` passes the machine's core count). Every ngspice run is one thread in its own folder, ``build/lut/runs/CORNER``, which keeps the deck and the log. The raw files are deleted once read. A progress line on standard error counts the temperature sweeps as they finish.

Before any run, every device, corner, temperature and size is checked against the kit. An unknown device, an unknown corner, an empty list, a repeated value, an L off the 5 nm layout grid, or an L or W for which the model file has no bin is refused with a message that names the device, the size and the kit's bin range. A table is written only after every corner has run and been read back. A failed ngspice run, a raw file that is cut short or garbled, a sweep whose axes are not the grid, or a device whose current, gm or gate capacitance is not positive at the strongest bias stops the build. No table is then written, and the tables of an earlier build are left as they were (``tests/test_lut_build.py``).

Grid
----

The width is the layout's finger width for that device (``FINGER_WIDTH`` in ``dhora.layout.devices``), so a sized device is a whole number of table devices and the table and the drawn device agree finger by finger. The native device has 3 um fingers to stay off its models' bin edge at W = 4 um.

.. list-table::
   :header-rows: 1

   * - Device
     - Finger W (um)
     - L (um)
     - VSB (V)
     - VGS (V)
     - VDS (V)
   * - nfet_01v8_lvt
     - 4
     - 33 values from 0.15 to 20
     - 0 to 1.0, step 0.2
     - 0 to 1.8, step 0.025
     - 0 to 1.8, step 0.05
   * - pfet_01v8_lvt
     - 4
     - 27 values from 0.35 to 20
     - 0 to 1.0, step 0.2
     - 0 to 1.8, step 0.025
     - 0 to 1.8, step 0.05
   * - nfet_03v3_nvt
     - 3
     - 0.5, 0.595, 0.6, 0.7, 0.8, 0.9
     - 0 to 1.6, step 0.2
     - -0.3 to 1.5, step 0.025
     - 0 to 1.8, step 0.05

The voltages of a pfet are given as magnitudes. The nominal L values are 0.15, 0.16, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.85, 1, 1.25, 1.5, 2, 2.5, 3, 4, 5, 6, 8, 10, 12, 16 and 20 um for nfet_01v8_lvt, and the same from 0.35 um with 0.45 um added for pfet_01v8_lvt. To these the build adds the last drawable L below every model bin edge inside the range (0.175, 0.245, 0.495, 0.995, 1.995, 3.995 and 7.995 um for nfet_01v8_lvt, 0.495, 0.995, 1.495, 1.995, 3.995 and 7.995 um for pfet_01v8_lvt, 0.595 um for nfet_03v3_nvt). The bin edges are read from the kit's model file on every build. ``--lengths`` replaces the L grid of every device named, and adds no edge points.

A table holds the following quantities at every point, as ngspice's BSIM4 model reports them. A pfet's current, voltages and capacitances are positive, as an nfet's are.

.. list-table::
   :header-rows: 1

   * - Key
     - Unit
     - Quantity
   * - id
     - A
     - drain current
   * - gm, gds, gmbs
     - S
     - gate, drain and bulk transconductances
   * - vth
     - V
     - threshold voltage
   * - vdsat
     - V
     - saturation voltage
   * - cgg
     - F
     - gate capacitance
   * - cgs, cgd
     - F
     - gate-to-source and gate-to-drain capacitances, stored as -dQg/dVs and -dQg/dVd

Each quantity is an array with the axes (corner, temp, l, vsb, vds, vgs), stored as 32-bit floats. The file also holds the axes, the model card of every L (``card``), and a JSON record (``meta``) with the device, its finger width and polarity, the path of the model library, the ngspice version and its behaviour setting (``ngbehavior``), the DHORA version and the sign convention. The table format is 2.

Model bins
----------

Every ngspice run of DHORA, the table build included, starts in a folder whose ``.spiceinit`` sets ``ngbehavior=hsa``. The sign-off benches run with the same setting. In the bias_ldo sign-off run, signoff's own ``.spiceinit`` sets ``ngbehavior=hsa``, and every ngspice log of the run reports the compatibility mode ``hs a``. DHORA reads that note in every log, and a run without it fails. The setting is kept in the metadata of every table.

Under hsa, ngspice takes the card whose bin holds lmin <= L < lmax and wmin <= W/nf < wmax, with no tolerance. This is the rule of ``kit.check_size``, which checks the width of one finger. Without hsa, ngspice 45 bins the total W, accepts a size up to 1 nm outside the outer edges, and takes the lower card at an inner edge. The two settings give the following cards for nfet_01v8_lvt at tt.

.. list-table::
   :header-rows: 1

   * - W (um)
     - L (um)
     - Card with hsa
     - Card without hsa
   * - 0.42
     - 20.195
     - nlowvt_model.33
     - nlowvt_model.33
   * - 0.42
     - 20.2 (lmax of the top bin)
     - none, refused
     - nlowvt_model.33
   * - 0.42
     - 0.1499
     - none, refused
     - nlowvt_model.40
   * - 4
     - 1
     - nlowvt_model.20 (L 1 to 2 um)
     - nlowvt_model.21 (L 0.5 to 1 um)
   * - 5
     - 1
     - nlowvt_model.12 (W 5 to 7 um)
     - nlowvt_model.21 (W 3 to 5 um)
   * - 1.2 in 2 fingers
     - 1
     - nlowvt_model.36 (W 0.42 to 1 um)
     - nlowvt_model.29 (W 1 to 3 um)
   * - 0.6 in 2 fingers
     - 1
     - none, refused
     - nlowvt_model.37

The schematic and the extracted netlists of bias_ref hold one device per finger, so binning on the finger width never changes their cards. An inner bin edge does. Five device sizes of bias_ref lie on one (nfet_01v8_lvt at W 5 um, 4 um and 0.42 um with L 1 um, pfet_01v8_lvt at W 2 um with L 8 um and at W 1 um with L 20 um), and so do the table lengths 0.18, 0.25, 0.5, 1, 2, 4 and 8 um of nfet_01v8_lvt, 0.5, 1, 1.5, 2, 4 and 8 um of pfet_01v8_lvt and 0.6 um of nfet_03v3_nvt. At VGS = VDS = 0.9 V the lvt cards on either side of these edges agree within 0.03 % in id, gm, gds and cgg. The native device at W 3 um and L 0.6 um draws 12 % more current, with 11 % more gds, on the lower card (ntvnative_model.4) than on the upper one (ntvnative_model.3) that hsa takes. A table built or a bench run without hsa would move those points, and would simulate L = 20.2 um, which ``kit.check_size`` refuses (``test_longest_length_follows_ngspice``).

Lookups
-------

``Lut.load("nfet_01v8_lvt")`` reads ``build/lut/nfet_01v8_lvt.npz``, or the path of any table. A missing, garbled or cut table, a missing key, a table of another format or swept with another ``ngbehavior``, a shape that does not match its axes, or a value that is not finite is refused.

``lut.lookup(quantity, l, vgs, vds, vsb=0, corner="tt", temp=27)`` gives a stored quantity or one of the derived ones below at any point inside the grid, with arrays accepted in every argument. ``lut.lookup_gmid(quantity, gm_id, l, vds, vsb=0, corner="tt", temp=27)`` gives a quantity at an inversion level. It finds the VGS at which gm/ID takes the given value on the strong-inversion side of its peak, and then looks the quantity up at that VGS. ``vgs`` is a quantity of ``lookup_gmid`` as well.

.. list-table::
   :header-rows: 1

   * - Derived key
     - Unit
     - Definition
   * - gm_id
     - 1/V
     - gm / id
   * - id_w
     - A/um
     - id / finger width
   * - gm_gds
     - 1
     - gm / gds
   * - ft
     - Hz
     - gm / (2 pi cgg)
   * - gm_cgg
     - rad/s
     - gm / cgg

Every axis but the corner is interpolated. VDS is interpolated linearly first, since a current goes as VDS in triode and falls to almost nothing at VDS = 0. The result is then interpolated in VGS, VSB, L and temperature, on a log scale for currents, conductances and capacitances, since these change exponentially with VGS in weak inversion. With gm/ID near 26 /V in weak inversion the current rises 1.9 times over one 25 mV step, and a linear interpolation halfway would read it 5 % high. Where a neighbouring value is not positive, the interpolation is linear. L is interpolated on a log scale of L, on which a current goes as 1/L, and never across a model card edge. The kit's cards do not join at their edges, and the native device's current falls by more than a fifth from L = 0.595 um to 0.6 um (``test_native_device_changes_card_at_0p6_um``). Since the grid holds the last drawable L on both sides of every edge, a refused L is never a size that can be drawn. A point outside the grid, an unknown corner or quantity, and a gm/ID above the peak or below the least value of the curve raise ``LutError``, with the device, the axis and its range in the message.

``lut.export_mat(path, corner="tt", temp=27)`` writes one corner and temperature in the layout of the gm/ID starter kit: a struct named after the device with the fields INFO, CORNER, TEMP (K), VGS, VDS, VSB, L, W, NFING, ID, VT, GM, GMB, GDS, CGG, CGS, CGD and VDSAT, whose arrays are indexed (L, VGS, VDS, VSB). pygmid opens it (``test_export_mat_opens_in_pygmid``).

Accuracy
--------

The tests compare the tables with separate ngspice operating points of the same device and size at tt and 27 C, for each of the three devices, at VDS = 0.45 V with the body biased (VGS 0.8 V and VSB 0.2 V for the lvt devices, VGS 0.2 V and VSB 0.6 V for the native one). The test point is off the diagonal VGS = VDS, so a swapped axis fails, and its current is compared per um with the operating point's own width, so a wrong W fails. A pfet swept with the wrong polarity fails as well.

.. list-table::
   :header-rows: 1

   * - Test
     - Point
     - Bound
     - Greatest difference seen
   * - ``test_table_agrees_with_an_operating_point``
     - on the grid, L 0.6 um
     - 1 % in id, gm, gds, vdsat, cgg and id per um
     - 3.5e-7 (gds of nfet_01v8_lvt, 32-bit storage)
   * - ``test_interpolation_between_grid_points``
     - halfway in L (0.65 um), VGS, VDS and VSB at once
     - 3 % in id, gm, gds, vdsat and cgg
     - 1.1 % (gds of pfet_01v8_lvt)
   * - ``test_interpolation_halfway_along_the_default_lengths``
     - halfway in L in every interval of the default L grid and halfway in VGS (0.3125, 0.5125 and 0.8125 V), VDS 0.9 V, VSB 0.2 V, lvt devices only
     - 3 % in id and gm
     - 2.5 % (gm of nfet_01v8_lvt at L 2.235 um, VGS 0.8125 V), 1.8 % (id of pfet_01v8_lvt at L 0.55 um, VGS 0.3125 V)

The last column is from ``python3 -m pytest -rP tests/test_lut_build.py -k "agrees or between_grid or halfway_along"`` on 2026-12-23, which prints every difference. One gm/ID lookup is compared with a hand calculation from two neighbouring points of the committed table ``tests/cases/lut_nfet_01v8_lvt_tt27.npz`` (``test_gmid_lookup_against_a_hand_calculation``), and the peak of gm/ID at 27 C must lie between 1/(1.6 UT) and 1/UT (``test_weak_inversion_slope_is_physical``), which a doubled gm or a halved current would break. That table is one corner and one temperature of nfet_01v8_lvt on a coarse grid, written by ``tests/cases/make_lut_fixture.py``, so that the lookup tests need no ngspice.

Note that the tables omit the junction capacitances (cdb, csb), the gate-to-bulk capacitance and the noise densities, so a figure that needs them comes from simulation. At VDS = 0 the device sits 1 nV into its forward mode, so gm/ID there is the limit for a small VDS, d ln(gds)/dVGS.

Build time
----------

The build time of the default tables on two cores is given in *CI timing*. The benchmark of one process per corner against one process per device, L and temperature is in *gm/ID table build benchmark*.
