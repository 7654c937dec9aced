VREF study
==========

VREF feeds the error amplifier, and the divider multiplies its error by five at VOUT. Its share of the output accuracy is 196 to 204 mV over the five process corners, -40 to 85 C and VIN 1.7 to 1.9 V (row ref_vref), and its share of the mismatch budget is a sigma of 0.35 mV. The paper's composite pair keeps the threshold of nfet_01v8_lvt in VREF, which is 30 mV wide over the corners, so the pair is kept but moved into weak inversion on a tap of VEB(Q2), where the two thresholds cancel.

Chosen circuit
--------------

A divider of 15 equal-width res_xhigh_po_2p85 units hangs across VEB(Q2). Thirteen units of 125 um run from e2 to the tap t and two units of 120 um from t to VSS, which gives t = 0.128 VEB(Q2) plus the drop of the pair's current in the divider. The composite pair sits on the tap. MN2 is five units in series from t to VREF and MN3 is six units in parallel from VREF to VIN. Every unit is 25 fingers of 4/1.25 um, and all gates share the node g. With both devices in weak inversion and MN3 saturated, VREF - t = UT ln(1 + K) with K = S3/S2 = 30, which is PTAT and free of the threshold to first order. The tap is CTAT and flat over process, so the sum is flat.

The gate g is set by MN4, two series units of 16 fingers of 4/1.25 um from g to t, which carries IX from MP7 (a pfet on the mirror gate, now one unit of 8.4/20 um). MN4 has the units' own L, so its threshold tracks the pair's, and the pair's current IC is a fixed fraction of IX at every corner.

.. list-table:: Operating point at tt, 27 C and 1.8 V (schematic)
   :header-rows: 1

   * - Node or branch
     - Value
   * - VEB(Q2)
     - 688.8 mV
   * - t
     - 96.2 mV
   * - VREF - t
     - 104.9 mV
   * - g
     - 0.37 V
   * - IX
     - 31.5 nA
   * - IC
     - 19.5 nA
   * - Divider current
     - 0.47 uA
   * - Supply current, IBIAS delivered
     - 9.35 uA

Three choices follow from the runs below. The drain of MN3 is on VIN, since a diode-connected MN3 leaves the drain within 2 UT of the source at 85 C and the ideal law fails there (attempt 2). The composite units are drawn as 4 um fingers in the schematic, since a single wide finger falls in another model bin and moved VREF by 3.5 mV. IX and IC are sized for start-up into the error amplifier's 5 pF (about 30 nA and 20 nA), and the current that they add in the divider, about 7 mV at tt, is part of the temperature balance.

The mirror units grew from 1/4 to 2/8 um and RB from res_xhigh_po_0p35 (l 35 um) to res_xhigh_po_1p41 (l 174.5 um), with the same values. The smaller units set a sigma of 1.2 mV on VEB(Q2) and of 1.9 % on the core current, which the tap and the pair's current carried into VREF.

Attempts
--------

Every attempt was run on its schematic by ``signoff sim signoff/vref_study.toml ref --schematic -D schematic=...`` on 2026-12-23, with the netlists in ``cells/study/`` (attempt 4 is ``cells/bias_ref.spice``). VREF is given at 1.8 V. The worst deviation is taken over 1.7, 1.8 and 1.9 V. The sigma is from 30 fixed-seed mismatch samples at tt, 27 C and 1.8 V (``--samples 30 --corner tt --at vdd=1.8``).

.. list-table:: VREF (mV) at 1.8 V
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - 1 paper
     - 2 diode MN3
     - 3 MN3 on VIN
     - 4 chosen
   * - tt
     - -40 / 27 / 85
     - 235.9 / 200.0 / 172.2
     - 199.9 / 203.5 / 203.6
     - 200.8 / 201.4 / 200.1
     - 200.2 / 201.0 / 199.9
   * - ss
     - -40 / 27 / 85
     - 224.5 / 190.5 / 166.8
     - 199.2 / 202.6 / 202.7
     - 199.9 / 200.5 / 198.9
     - 199.1 / 199.9 / 198.7
   * - ff
     - -40 / 27 / 85
     - 247.8 / 210.4 / 179.1
     - 200.6 / 204.3 / 204.2
     - 201.7 / 202.4 / 201.2
     - 201.2 / 202.1 / 201.0
   * - sf
     - -40 / 27 / 85
     - 256.9 / 219.5 / 187.4
     - 199.8 / 203.5 / 201.9
     - 201.4 / 202.4 / 201.4
     - 201.0 / 202.0 / 201.2
   * - fs
     - -40 / 27 / 85
     - 215.0 / 181.4 / 159.0
     - 199.8 / 203.2 / 203.7
     - 200.0 / 200.3 / 198.6
     - 199.1 / 199.8 / 198.4

.. list-table:: Summary
   :header-rows: 1

   * - Attempt
     - VREF span (mV)
     - Worst deviation (mV)
     - Supply current at 27 C (uA)
     - Sigma (mV)
   * - 1 paper
     - 158.0 to 258.1
     - +58.1 (sf, -40 C, 1.9 V)
     - 7.14 to 11.14
     - 2.43
   * - 2 diode MN3
     - 199.1 to 204.3
     - +4.3 (ff, 27 C, 1.9 V)
     - 7.60 to 11.71
     - 0.51
   * - 3 MN3 on VIN
     - 197.8 to 203.2
     - +3.2 (sf, 27 C, 1.9 V)
     - 7.63 to 11.76
     - 0.47
   * - 4 chosen
     - 197.6 to 202.8
     - +2.8 (ff, 27 C, 1.9 V)
     - 7.60 to 11.68
     - 0.39

1. The paper's pair (MN2 0.42/10.5 um, MN3 1.5/1 um, gates on VEB(Q2)) gives VREF = VEB(Q2) - VGS(MN3). It follows the threshold over process and VEB over temperature (-0.51 mV/K at tt). Wider MN3 moved the level but not the slope, as *bias_ref* records.
2. Self-cascode on a tap of 2/15 of VEB(Q2), seven units of 40/1 um in series and eight in parallel (K = 56), with MN3 diode-connected and IX of about 10 nA. The threshold cancels, but at 85 C the drain of MN3 sits 56 mV above its source at sf (82 mV at tt), so MN3 leaves saturation and VREF - t falls by 2 to 5 mV. The level is also 2 mV high.
3. MN3's drain moved to VIN and the gate set by the diode MN4 on the tap (six units of 80/1 um in series, six of 60/1 um in parallel, tap 3/22). Met on the schematic, but the units are single wide fingers, whose model bin differs from the drawn 4 um fingers, and the mirror and RB of the first core set a sigma of 0.47 mV. VREF also settled too slowly into a 5 pF load at ss and 85 C (3 mV short 100 us after the ramp, with units of 120/1.5 um).
4. Chosen: attempt 3 drawn in 4 um fingers, with mirror units of 2/8 um, RB of 1.41 um width, IX and IC raised for start-up, K = 30 with equal units, and the two lower divider units 5 um shorter to centre the span.

After layout
------------

``signoff run signoff/bias_ldo.toml`` on 2026-12-23 measured ref_vref on the netlist extracted from the layout of attempt 4 at 197.24 to 202.76 mV over the five corners, -40 to 85 C and 1.7 to 1.9 V, with the least at fs, 85 C and 1.7 V. Every start-up row was met as well. The figures of the reference as it now stands are in *bias_ref*, Figures after layout.

Hand figures
------------

``dhora size ldo`` predicts the operating point from the gm/ID tables and the kit's model cards, and *bias_ref* lists it against ngspice. The core, the tap and IX agree within 1 to 5 %. The pair's own voltage VREF - t does not (83.8 mV by hand, 104.8 mV simulated), because the series stacks are looked up as one long device, so the hand VREF (180.8 mV), its slope and its process spread are recorded as misses with their reason.

Crossings
---------

The study configuration adds two crossings that the specification's corners do not pair: ss with low resistors and capacitors, and ff with high ones. Slow and cold is ss or ss_low_rc at -40 C, and fast and hot at VIN 1.7 V is ff or ff_high_rc at 85 C and 1.7 V. ``signoff sim signoff/vref_study.toml BENCH --schematic`` on 2026-12-23 gave, over the seven corners, -40 to 85 C and 1.7 to 1.9 V:

.. list-table::
   :header-rows: 1

   * - Bench
     - VREF (mV)
     - Extremes at
   * - ref (operating point)
     - 197.25 to 203.16
     - ff_high_rc, 27 C, 1.9 V
   * - ref_startup (100 us after a 10 us ramp)
     - 197.19 to 203.17
     - ff_high_rc, 27 C, 1.9 V
   * - ref_startup_slow (100 us after a 1 ms ramp)
     - 197.23 to 203.17
     - ff_high_rc, 27 C, 1.9 V

The crossings widen the span by 0.7 mV, inside the limit, so no case was added to the specification.

Start-up
--------

The core starts from a 0 V input on a 10 us and a 1 ms ramp at every corner, -40, 27 and 85 C, with 5 pF on VREF (rows ref_startup, ref_startup_slow and their settled, iq, off and peak rows). The start-up branch was changed after this study, together with the mirror units (*bias_ref*, Start-up).

Mismatch
--------

.. list-table:: sigma(VREF) at tt, 27 C and 1.8 V
   :header-rows: 1

   * - Source
     - sigma (mV)
   * - 30 samples, ``signoff sim signoff/vref_study.toml ref --schematic --samples 30 --corner tt --at vdd=1.8``
     - 0.39
   * - 300 samples, the same with ``--samples 300``
     - 0.36

The Pelgrom hand figure of ``dhora size ldo`` gives 0.23 mV for the composite pair (0.24 mV in the 30-sample run) and 0.38 mV for the tap, against 0.22 mV simulated, so its total of 0.45 mV is high. Its tap-current term takes MP7's gm/ID from the table's longest pfet, since 60 um of series L is off the grid, and adds the terms as independent, so it is an upper bound rather than an estimate.

The 300-sample figure is over the reference's 0.35 mV share by 3 %. The split of the hand figure is in the sizing report (``dhora size ldo``). The composite pair's 1,375 um2 of gate and the divider's 5,300 um2 of body would both have to grow by about a fifth to reach the share.

The mirror units were later widened to 2 fingers of 25/8 um for the headroom of MP4 at -40 C (*bias_ref*). With them the same runs gave 0.22 mV in 30 samples and 0.32 mV in 300 (``--samples 300 --corner tt --at vdd=1.8 --at temp=27``, 2026-12-23), inside the share, and the hand figure fell to 0.32 mV. MP7 is now one device of L 20 um, which the tables reach, so the tap-current term takes MP7's gm/ID at its own L.
