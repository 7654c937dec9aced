Design review
=============

The plan for the bias regulator and the ring mixer (*DHORA architecture*) was reviewed before any design work. Each finding is a case worked through the plan that fails, backed by hand calculation or a short single-device ngspice run on the kit's combined library. The plan was changed for every finding, and the change is covered by a test or a bench run in the part that builds it. No limit of the specification was eased.

The first review is recorded in *Design review of the architecture*. The second review was made on the plan after that round was fixed, and looked at how the regulator and the mixer are proved together. The probes of the second round (DR13 to DR23) follow it.

Review of the architecture
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A flipped voltage follower with the native device as its control transistor holds the pass gate above VOUT + 0.1 V. At VIN 1.7 V, 3 mA, sf and -40 C the pass device then gets at most 0.6 V of VSG and needs about 7.8 mm of width. At VIN 1.9 V and fs that device leaks 0.23 mA (27 C) to 1.9 mA (85 C), which lifts VOUT to 1.87 to 1.90 V at no load. Its 6 to 12 pF gate gives 57 to 92 mV of undershoot.
     - high
     - The pass gate is driven from a node that swings from near VIN (pass device off at fs, 85 C, 1.9 V, no load) down to about 0.5 V (VSG 1.2 V at sf, -40 C, 1.7 V, 3 mA). The pass device is then about 80 um wide at L 0.35 um or 310 um at L 1 um. It is sized at sf and -40 C, and its leakage is checked at fs, 85 C and 1.9 V. Every bias current of the output stage returns to VSS or through a bleed on VOUT that is counted in the quiescent current.
     - The output-stage study (later part): dc at zero load, step and psrr benches at sf -40 C and fs 85 C on the schematic.
   * - DR2
     - The native follower's gate cannot be biased from V1. For 10 uA at VSB 1.0 V the gate needs 1.12 to 1.34 V, while V1 is 1.61 V at -40 C and 1.13 V at 85 C (about -3.8 mV/K where -0.8 mV/K is needed). VOUT at tt then moves from 1.33 V to 0.95 V over temperature.
     - high
     - The OTA output sets the follower's operating point. V1 biases only the follower's current sink or the supply of the gate-drive branch, where its slope does no harm, and it stays off the path from VEB(Q2) to VREF.
     - Node table of the regulator's sizing report and the dc bench over temperature (regulator sizing, later part).
   * - DR3
     - The collectors of pnp_05v5 are the substrate. With Q2 and Q3 stacked in one branch, Q3's emitter current leaves through its collector and Q2 carries only base current. V1 then spans 1.04 to 1.56 V and VEB(Q2) falls by 47 to 95 mV.
     - high
     - Q2 and Q3 each get their own emitter current branch from the core, so V1 is VEB(Q2) + VEB(Q3) with both at their design current.
     - The reference bench of bias_ref (benches/bias_ldo/ref.sp) prints VEB(Q2) and V1 at every corner (rows ref_veb_q2 and ref_v1).
   * - DR4
     - At a 0.2 V input common mode a PMOS pair on an NMOS mirror runs in triode (VSD 0.085 to 0.26 V, gm/gds 0.7 to 30 at fs 85 C). Its output cannot rise above 0.94 V, which is below the follower's gate range.
     - high
     - A folded cascode (PMOS pair into NMOS folding sinks near 0.2 V, PMOS cascode output up to about VIN - 0.3 V), or a second stage with its own line in the current budget. The folding sinks count in the offset budget. DC gain is at least 60 dB at every corner.
     - Loop and dc benches, and the gain and headroom table of the sizing report (error OTA, later part).
   * - DR5
     - A VREF tolerance of ±6 mV, multiplied by 5 at VOUT, uses the whole ±30 mV output row and leaves nothing for OTA gain, systematic offset, line and load regulation or wiring drop. The OTA's 0.23 V output span alone costs 12 mV at 40 dB of gain.
     - high
     - VREF is held to ±4 mV (±20 mV at VOUT). The other ±10 mV is split into finite gain under 1 mV (60 dB), systematic offset under 0.5 mV at VREF, and line and load under 3 mV. The divider senses at the VOUT port.
     - Row ref_vref (±4 mV) of the reference bench of bias_ref, and the dc bench (later part). The VREF study (*VREF study*) replaced the paper's structure by a threshold-cancelling composite pair on a tap of VEB(Q2). ref_vref reads 197.2 to 202.8 mV on the extracted netlist (signoff run of 2026-12-23).
   * - DR6
     - The mismatch row is judged on a 30-sample sigma, whose estimate has a 13 % standard error. At a true sigma of 3.56 mV a set reads above 4 mV with 16 % probability, and there are seven sets. Divider units 2.85 um wide give a ratio sigma of 0.29 % instead of 0.2 %.
     - medium
     - The budget is a true sigma of 2.9 mV. OTA offset 0.35 mV (pfet_01v8_lvt pair, WL of at least 1,940 um² each), reference 0.35 mV (nfet_01v8_lvt, WL of at least 490 um² each, mirrors included) and divider units 5.73 um wide (0.145 %, 1.45 mV).
     - Pelgrom sigma of the sizing report against the 30-sample run. For the reference, ``dhora size ldo`` gives 0.45 mV by hand (an upper bound), and ``signoff sim signoff/vref_study.toml ref --schematic`` gave 0.39 mV in 30 samples and 0.36 mV in 300, over the 0.35 mV share by 3 % (*VREF study*). The OTA and divider parts follow with the regulator's sizing.
   * - DR7
     - The load-step droop is set by the ramp rate times the pass gate capacitance over gm of the follower times gm of the pass device at the 0.1 mA start, not by COUT. The plan's 58 mV assumed an instant step, and 200 pF of MIM still left 82 mV.
     - high
     - A small pass device (DR1) and a gate drive sized so that 29 uA/ns × Cgate / (gm_f × gm_p) stays under 40 mV at 85 C. COUT is about 50 pF. The step and PSRR benches run at sf and tt 85 C and at sf -40 C before the OTA is final.
     - Step bench against the droop estimate of the sizing report (output-stage study, later part).
   * - DR8
     - The specification's rows imply about 450 regulator runs, 90 more for the R2 fault and 35 mixer transients. A wide pass device extracted as 1,550 fingers made a 2 us transient 8 times slower (30 s). CI would then run past 60 minutes on 2 cores.
     - high
     - A small pass device, and step and start-up decks with the fewest time points (fixed largest step, no saved vectors). A whole CI run is timed on 2 cores (signoff -j 2) once the first layout exists, and the time is recorded.
     - .ci/run prints the seconds of every step. With bias_ref and the gm/ID tables, a whole CI run took 650 s on two cores (*CI timing*). The regulator's transients are not built yet, so the timing must be taken again when they are.
   * - DR9
     - A centroid check whose grid step is the placement pitch misses a one-pitch move. With N units a side the centroid shifts by only 1/N of a step, so the moved OTA unit fault would pass.
     - medium
     - The check's grid step is the 5 nm layout grid, which an exact common-centroid placement meets. Its tests move one unit by one pitch in both axes and both directions.
     - Tests of the layout check (tests/test_checks.py). The fault moved_ota_unit comes with the error OTA (later part).
   * - DR10
     - A doubled W scaling in the lookup is hidden where a mirror forces the current of a device in weak inversion. ID is unchanged and gm moves by only about 7 %, so a 10 % agreement test may not trip.
     - medium
     - The agreement test compares gm, ID and Vdsat of every sized device. It includes devices above an inversion coefficient of 0.2 (pass device, mirror loads) and a voltage-driven test point.
     - The width of the gm/ID tables is held by test_table_agrees_with_an_operating_point (tests/test_lut_build.py), which compares the current per um with an operating point of a device of the layout's finger width. The fault doubled_w_scaling comes with the agreement test of the sizing (later part).
   * - DR11
     - With only 1.0 V and 0.5 V at hand, source-follower buffers draw 3.1 to 5.0 mA with their gates at 1.0 V (rail_current fails) or 0.5 uA to 0.11 mA with their gates at 0.5 V. Switches at VSB 0.5 V need VGS of 0.55 to 0.67 V, while 5 dBm into a 50 Ω LO termination peaks at 0.56 V.
     - medium
     - The regulator core supplies a bias current to the mixer (port IBIAS, counted in the quiescent current with its bench load). Current sinks are placed under the followers, the IF outputs are AC-coupled (about 32 pF of MIM a side) and the LO termination is stated in the bench. rail_current is budgeted at ff 85 C.
     - Conversion bench and rail_current row (mixer, later part). IBIAS is a port of bias_ref, and the reference bench prints it (row ref_ibias).
   * - DR12
     - A datasheet built by ``make`` needs a signoff report that a fresh clone lacks, and signoff empties its folder on every run.
     - medium
     - ``make`` builds the symbol, LEF and Verilog-A model from the netlist and GDS only. The datasheet is a step after ``signoff run`` in .ci/run that reads that run's report.json, and it is kept out of the rebuilt comparison.
     - Order of the steps in .ci/run. The datasheet step comes with the views (later part), so .ci/run has none yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 36 26

   * - Case
     - Failing case
     - Fix
     - Status
   * - 1
     - The block's ports give no place for the loop probe in the extracted netlist, so the probe cannot be inserted into the feedback path after extraction.
     - bias_ldo gets a SENSE port for the feedback side of VOUT, tied to VOUT outside the cell. loop.sp places the probe between VOUT and SENSE, and every other bench shorts them.
     - Not built yet. The loop bench comes with the regulator's OTA and output stage (later part).
   * - 2
     - IBIAS has no stated value or tolerance, so the mixer can pass rail_current and still overload the rail when cold.
     - The nominal, least and greatest IBIAS over corners and temperature are stated and printed by the reference's bench, and rail_current runs at the greatest value.
     - Covered by the reference bench of bias_ref (benches/bias_ldo/ref.sp), which prints IBIAS at every corner against its stated range of 2 to 8 uA (row ref_ibias). rail_current at the greatest IBIAS comes with the mixer (later part).
   * - 3
     - The mixer's capacitors on VTAP load the feedback divider, while the regulator is proved with VTAP open.
     - A greatest capacitance and a least series resistance are stated for the load on VTAP. The loop, step and startup benches run with VTAP open and with that load.
     - Not built yet. These benches come with the regulator's OTA and output stage (later part).
   * - 4
     - LO-to-IF isolation measured on perfectly matched switches passes whatever the design.
     - The conversion bench runs the switches with fixed-seed mismatch and prints the least isolation.
     - Not built yet. The conversion bench comes with the mixer (later part).

Probes of the reference and the output stage
--------------------------------------------

After the reference core was drawn, the plan was probed by simulation on the schematic, with kit devices and an ideal error amplifier in the output-stage deck only (*Design review of the architecture*, second round). DR13 to DR19 are its findings, and DR20 to DR23 come from a reading of the changed plan with a short loop deck. The status of each is as of the signoff run of 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - With the pass gate held 0.22 to 0.34 V below VIN, an 80/0.35 um pass device leaks 250 to 430 uA at fs, 85 C, 1.9 V and no load, against 9 uA of divider and bleed, so VOUT rises to 1.24 to 1.8 V.
     - high
     - The gate drive pulls the pass gate up to VIN, and the pass L is chosen so that its leakage with the gate at its highest reachable voltage stays under half the least no-load sink.
     - *Loop study*: the leak bench at fs, 85 C, 1.9 V for every arrangement. In a2d, the chosen loop, the pass gate reaches 35 mV below VIN there, the pass device leaks 10.4 uA, and the control devices sink it from SENSE, so VOUT is 1.0043 V at no load. The locked row vout is pending until bias_ldo is assembled.
   * - DR14
     - A Miller capacitor from VOUT into the amplifier is a second feedback path, so a probe at the divider node reads 89 to 98 deg where a probe at VOUT reads 28 to 48 deg.
     - high
     - VOUT carries only the pass drain, COUT and the load, and SENSE carries every path back into the loop. loop.sp puts the probe between VOUT and SENSE, and the phase margin is compared once with the step's ringing.
     - loop.sp puts Middlebrook's probe between VOUT and SENSE and every other bench ties them. tests/test_loop_probe.py checks the probe on a stand-in with a second path from SENSE (68.65 deg by hand and by the probe, 85.4 deg by a single voltage injection), and tests/test_loop_compare.py compares the margin with the ringing on a2d. Row phase_margin is pending until bias_ldo is assembled.
   * - DR15
     - The undershoot is set by the amplifier's output node (0.1 to 0.4 pF moves it from 19 to 70 mV), not by the pass gate or COUT, and the estimate of DR7 does not show it.
     - high
     - The droop estimate is dV = Cp dG/(Cm + gm T/2), compared with the step bench at one point, with load-adaptive bias as the lever toward 30 mV.
     - *Loop study*, What the step asks of a loop, and the droop estimate against the step bench in tests/test_loop_compare.py (a listed miss on a2d, 104.9 against 63.4 mV). Row undershoot is pending with its best figure, 117.0 mV.
   * - DR16
     - The paper's composite pair gives sigma(VREF) of 2.79 mV in 30 samples, 8 times the 0.35 mV share.
     - high
     - A self-cascode of equal lvt units in weak inversion on a tap of VEB(Q2), with a 30-sample sigma recorded for every attempt.
     - *VREF study* and row ref_vref (197.6 to 203.1 mV on the extracted netlist). With the weak-inversion mirror of DR17, ``signoff sim signoff/vref_study.toml ref --schematic --samples 300 --corner tt --at vdd=1.8 --at temp=27`` gave 0.32 mV (0.22 mV in 30 samples). The regulator's row vout_sigma is pending.
   * - DR17
     - At -40 C and VIN 1.7 V the mirror unit MP4 has VSD 0.097 V against a Vdsat of 0.21 to 0.27 V, so Q3 carries 53 to 62 % of Q2's current and V1 moves 11 mV between 1.7 and 1.9 V.
     - medium
     - Mirror units in weak inversion (2 fingers of 25/8 um in place of 2/8 um, same ratios), so every branch keeps VSD above Vdsat at -40 C and 1.7 V, and a row on V1's line change at -40 C.
     - Row ref_v1_line, at most 3 mV (2.09 to 2.68 mV on the extracted netlist), and the headroom table of *bias_ref* from the bench ref_devices (VSD 76 to 83 mV against a Vdsat of 52 to 68 mV).
   * - DR18
     - While the core is off, VREF floats. On a 1 ms ramp at ss, low resistors, -40 C it reached 1.21 V, and 0.25 to 0.34 V on 10 us ramps. No row looked at a peak.
     - medium
     - MS2 holds VREF at VSS while the start-up node s is high, the start-up benches load VREF with 5 pF (half the pair's Cgs), and rows hold the VREF peak from the start of the ramp to 0.22 V. The locked row startup_peak holds VOUT at most 1.10 V.
     - Rows ref_startup_peak and ref_startup_slow_peak (at most 202.4 mV on the extracted netlist), and the crossings of *bias_ref*. Without the 5 pF VREF still peaks at 283 to 289 mV after s has fallen (*bias_ref*, Start-up). startup_peak is pending.
   * - DR19
     - The OTA pair's gate capacitance of a few pF on the 40 kOhm divider node makes a pole below 1 MHz, under the no-load crossover.
     - high
     - A feed-forward capacitor across R1, sized with the pair's input capacitance, and the feedback-node pole in the sizing report.
     - Every arrangement has 0.97 pF across R1, and the loop bench runs at the six points of *Loop study*. The feedback node's pole in the sizing report comes with the error amplifier (pending).
   * - DR20
     - At no load the pass device's gm puts the output pole near 0.5 MHz, and the loop deck read 11.5 to 13.4 deg at no load against 45 to 48 deg at 3 mA. Once the pair's input capacitance is on the feedback node, no feed-forward capacitor helps.
     - high
     - No load is the compensation's design point and 3 mA the second, each reported at sf -40 C and fs 85 C with the OTA's real input capacitance (or a stated stand-in).
     - *Loop study*: the loop bench at 0, 0.3 and 3 mA at the six points with the transistor-level draft. a2d gives 60.6 to 98.1 deg at no load and 46.5 to 60.4 deg at 3 mA at the six points, and fails the row at ss, 1.8 V, 3 mA, -40 and 27 C. Row phase_margin is pending until bias_ldo is assembled.
   * - DR21
     - The droop estimate applied the amplifier's gm to the whole VOUT error and left out the divider ratio 0.2. With it the estimate is 67 to 90 mV, and 75 uS at VOUT needs 375 uS at the input, about a 26 uA tail.
     - high
     - The estimate states gm at the OTA input and keeps the divider ratio, the OTA current is set from that gm, and iq is checked at ff and fs, 1.9 V.
     - *Loop study*, What the step asks of a loop, states gm at the input with the divider ratio. The amplifier's current from that gm comes with its sizing (pending).
   * - DR22
     - Only about 314/1.0 um meets the leakage rule, and its gate charge between 0.1 and 3 mA is 0.60 to 0.84 pC, so a 4 uA no-load sink needs 150 to 210 ns.
     - high
     - The study uses the L that the leakage rule picks, and the load-adaptive sink is sized from that gate.
     - *Loop study*: each arrangement's pass device (L 0.35 to 0.5 um) is checked by the leak bench at fs, 85 C, 1.9 V and by VOUT at 3 mA at sf, -40 C, 1.7 V. Rows undershoot and phase_margin are pending.
   * - DR23
     - startup_peak runs only 10 us ramps at the locked corners, where ss carries high resistors, so the case of DR18 is never run in CI.
     - medium
     - startup.sp prints the VOUT peak for a 1 ms ramp as well as the 10 us one, and the ss low-resistor crossing on the 1 ms ramp is run once outside CI and recorded.
     - For the reference, the rows ref_startup_peak (10 us) and ref_startup_slow_peak (1 ms) run in CI, and the crossings at ss with low and ff with high resistors, -40 to 85 C, are recorded in *bias_ref*. The regulator's startup.sp prints vout_peak and runs the 1 ms ramp through ramp = 1e-3 (rows startup_slow and startup_peak_slow of the loop study's configuration, which join signoff/bias_ldo.toml when bias_ldo is assembled), and *Loop study* records a2d's 1 ms start-up at ss with low resistors and capacitors.


The loop plan and its probes
----------------------------

The plan was then changed for the loop, read again by hand calculation from the tables and the probes' result files, and probed with transistor-level amplifier drafts on the schematic. DR35 to DR52 are those findings. The status of each is as of the loop study of 2026-12-23 (*Loop study*).

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR35
     - Without a bleed that follows the pass leakage, C1's 160/0.35 um pass device leaks 17 to 74 uA with its gate 15 to 65 mV below VIN, and VOUT rises to 1.33 to 1.85 V at no load at fs or ff, 85 C or 1.9 V.
     - high
     - A bleed on VOUT that follows the leakage (a replica held off, mirrored), and the quiescent current checked at fs and ff, 27 C, 1.9 V as well as at tt.
     - *Loop study*: the leak bench at P2 and the input current at fs, 27 C, 1.9 V for every arrangement. a1, a3c and a4f carry a bleed from a held-off replica; a2c sinks the leakage through its control devices. The locked rows vout and iq are pending until bias_ldo is assembled.
   * - DR36
     - At 3 mA the loop crosses at 120 to 170 MHz through the Miller path, so 1 pF of Miller capacitance needs a node of at most about 200 Ohm up to past that. 500 Ohm left 41 deg and 2 kOhm 18 deg.
     - high
     - The amplifier gives the Miller path a low-impedance input, or the loop gets its speed another way, chosen by the loop study with a transistor-level amplifier.
     - *Loop study*, a4 to a4f: the folding node of a transistor-level draft measured 14 to 21 kOhm from 20 to 170 MHz. The chosen loop needs no low-impedance Miller node. The loop bench and row phase_margin (pending).
   * - DR37
     - An 80/0.35 um pass device behind a level shift cannot carry 3 mA, since the shift raises the least gate voltage that the drive reaches.
     - medium
     - The pass width is sized from the least gate voltage that the drive reaches at sf -40 C 1.7 V 3 mA.
     - *Loop study*: a3 to a3c size the pass device from the gate's least voltage at sf, -40 C, 1.7 V, 3 mA. VOUT at 3 mA at P1 for every arrangement.
   * - DR38
     - A plain common-gate Miller input biased from the load replica reaches 590 to 710 Ohm at most, and 200 Ohm needs 177 to 212 uA.
     - high
     - The loop study closes every arrangement with a transistor-level amplifier and states the impedance of its compensation node.
     - *Loop study*: every arrangement is closed with the transistor-level draft, and a4 records the impedance of its compensation node.
   * - DR39
     - A common gate carrying 170 to 300 uA through the OTA's output sinks gives 41 to 73 mV of offset sigma at VOUT at 3 mA, which a run at no load would not show.
     - high
     - Every current source on the OTA's output stays within a few times the pair's branch current, the offset is stated at 0 and 3 mA, and the locked row vout_sigma_load runs 30 samples at 3 mA.
     - Not built yet. The draft's output sources carry a few uA in every arrangement; the offset at 0 and 3 mA comes with the error amplifier's sizing, and the locked row vout_sigma_load (pending).
   * - DR40
     - C1's level shift, fed from a core current, grows 1.315 times at sf -40 C and leaves the pass gate at 0.81 V, so VOUT falls at 3 mA.
     - high
     - The shift is fed from a temperature-flat current, or the drive needs no shift.
     - *Loop study*: the drafts' master runs from V1 and is not flat; a3c needs no level shift, and a1, a2c and a4f keep one fed from that master. A flat source from VREF is left to the error amplifier's sizing (pending).
   * - DR41
     - The area lines leave no room for the reference's instance boxes or for about 5 pF of small MIM capacitors.
     - medium
     - COUT's MIM is placed over the other arrays, and the small capacitors get a line of their own.
     - Not built yet. *Loop study* lists the small MIM capacitors of each arrangement (20 pF on VREF alone is 10,000 um2). The area row is a stretch row.
   * - DR42
     - The tables' halfway rule cannot hold across a model bin edge.
     - medium
     - The rule holds inside one bin, and lookups never interpolate across an edge.
     - The tables' repairs (pending).
   * - DR43
     - A transistor-level folded cascode did not give C1 its 200 Ohm Miller node: with boosters the loop oscillated, without them it read 2.1 to 3.3 kOhm and -10 to 13 deg at 3 mA.
     - high
     - The study states its amplifier's compensation node and closes the chosen arrangement with a transistor-level amplifier.
     - *Loop study*: every arrangement is closed with the transistor-level draft; the figures are from ``dhora study loop``.
   * - DR44
     - Biasing the whole amplifier from the load adds positive feedback (PM -62 to -160 deg), and filtered it lags the step (undershoot 521 to 1,631 mV).
     - high
     - Load-following bias is one candidate among several, recorded at 0.3 mA, where its margin is least.
     - *Loop study*: the tables give every arrangement's margin at 0.3 mA. None biases the whole amplifier from the load.
   * - DR45
     - A slow, well-compensated folded cascode meets VOUT, phase margin and PSRR, but its undershoot is 205 to 340 mV, and capacitively coupled detectors cut it only by costing the no-load margin.
     - high
     - The undershoot row may stand unmet with its best figure after three recorded attempts and an analysis.
     - *Loop study*: four arrangements and their variants, the analysis of each kind of loop, and the best undershoot in signoff/pending.
   * - DR46
     - Four times the COUT with the same compensation leaves the undershoot of that loop unchanged and halves its no-load margin.
     - high
     - COUT is no lever for an integrating loop; a larger COUT helps only with the loop recompensated for it.
     - *Loop study*, What the step asks of a loop. COUT stays at 50 pF in every arrangement.
   * - DR47
     - That loop is gain-limited, not slew-limited: a 60 mV error is 12 mV at the pair, and adaptive tails, class-AB pull-downs and window comparators left 151 to 472 mV.
     - high
     - The study tries a fast local loop at the pass device, whose inner loop does not pass through the error amplifier, and records the figure-of-merit analysis.
     - *Loop study*: a2 to a2c are the local loop, with its inner gain and crossing.
   * - DR48
     - The 1 ns response time treats the 100 ns ramp as a step. An integrating loop must move about 0.37 V of gate swing through Cm while VOUT is at most 60 mV low, Cm/(beta gm) of about 8 ns, and a local loop needs a gain of at least 7.2 and a crossing of at least about 154 MHz at 3 mA.
     - high
     - Each candidate is held to its own requirement, stated with its figures.
     - *Loop study*, What the step asks of a loop, and the droop estimate against the step bench (tests/test_loop_compare.py).
   * - DR49
     - A local loop with one common-gate device has no headroom at one end of the 1.14 V gate span.
     - high
     - The sensed current is folded twice into a node with the OTA output's range, or the candidate is recorded as failing on headroom.
     - *Loop study*, a2: the sensed current is folded by an nfet and a pfet mirror into the drive node; a2 reached the drive node's floor at sf, -40 C, 3 mA, and a2b shortened the level shift.
   * - DR50
     - The quiescent budget showed 18 uA of margin at fs 27 C 1.9 V where a probed loop drew 82.2 uA.
     - high
     - The budget is rebuilt line by line from figures at fs 27 C 1.9 V, with lines of their own for a local loop's control device and gate drive.
     - *Loop study*, Quiescent budget: the input current at fs, 27 C, 1.9 V of every arrangement and the lines of the chosen one.
   * - DR51
     - 200 pF of COUT needs 100,000 um2 of MIM, and the footprint holds about 53 pF.
     - medium
     - COUT is held to about 53 pF over the block.
     - *Loop study*: COUT is 50 pF in every arrangement.
   * - DR52
     - The loop probe does not open a local loop whose control device senses VOUT, so the phase margin would read the outer loop around a closed inner one.
     - medium
     - The control device's source is on SENSE, so that the probe opens both loops.
     - *Loop study*, a2 to a2c: the control devices' sources and bodies are on SENSE, so the loop bench opens both loops.
