Loop study
==========

The regulator's loop is the pass device, its gate drive and the compensation, closed by the error amplifier around the divider. This study chooses that loop on the schematic, with kit devices only and a transistor-level draft of the error amplifier, before the amplifier is sized. Each arrangement is an assembly ``cells/study/bias_ldo_TAG.spice`` with the ports of bias_ldo, and every figure below comes from the regulator's own benches through ``signoff sim signoff/loop_study.toml``.

Benches
-------

The benches drive the regulator's ports only. SENSE is tied to VOUT in every bench but the loop bench, and VOUT carries only the pass drain, COUT, the load and the bleed. IBIAS feeds 0.6 V, as in the reference's own bench, and its current is counted in the input current. The parameter ``vtap_load = 1`` puts the mixer's stated load on VTAP (2 pF and 50 nA). The load current source and the probe are bench elements.

.. list-table::
   :header-rows: 1

   * - Deck
     - Prints
     - Method
   * - dc.sp
     - vout, vtap, iq_ua, ibias_ua
     - Operating point at the load ``iload``
   * - loop.sp
     - pm_deg, gm_db, f_cross_hz, loop_dc_db, phase_rise_deg
     - Middlebrook's double injection between VOUT and SENSE, 1 Hz to 10 GHz at 40 points a decade
   * - psrr.sp
     - psrr_10k_db, psrr_hf_min_db
     - AC on VIN, the least value taken from 1 MHz to 3 GHz
   * - step.sp
     - undershoot_mv, overshoot_mv
     - 0.1 to 3 mA in 100 ns at 2 us, back in 100 ns at 12 us, fixed step ``tmax`` (2 ns)
   * - startup.sp
     - vout, vout_peak
     - VIN ramp from 0 V in ``ramp`` (10 us, or 1 ms), VOUT 200 us after the ramp and its peak from the ramp's start, fixed step 0.5 us
   * - leak.sp
     - headroom_mv, leak_ua
     - Study only. VOUT held at 1.05 V, so that the loop lifts the pass gate as far as it can. The pass current is read from the fingers ``xout.XMPASS_N``

The probe injects a voltage in series between VOUT and SENSE and a current into VOUT, and combines the two AC runs as T = (Tv Ti - 1)/(Tv + Ti + 2), which holds for a bilateral break. The phase margin is read where the loop gain falls through 0 dB. The gain margin is read above that crossing, at the highest gain where the phase is at or below -180 deg, or at 10 GHz where the phase never gets there. A broken loop with a right-half-plane pole has a phase that climbs instead of falling, and a margin read at the crossing means nothing then. The deck prints no pm_deg when the phase climbs past 90 deg below the crossing, so the row fails as unmeasured.

The loop study's configuration also holds the rows that run the loop, step and start-up benches with VTAP loaded (phase_margin_vtap, undershoot_vtap, startup_vtap, startup_peak_vtap) and the start-up on the 1 ms ramp (startup_slow, startup_peak_slow). They join ``signoff/bias_ldo.toml`` when bias_ldo is assembled, since the pending list may hold only the specification's own rows until then.

The step bench runs with a fixed step of 2 ns. On arrangement a1 at tt, 27 C, 10 ns gave an undershoot 0.3 mV larger (425.8 against 425.5 mV).

Points
------

``dhora study loop TAG`` runs every bench at six points and writes the table ``doc/loop_study/TAG.rst``, whose first line names the command. The netlist and the reference are named there with the first 12 hex digits of their SHA-256. A run that gives no figure is marked failed in the table and listed under it.

.. list-table::
   :header-rows: 1

   * - Point
     - Corner
     - VIN (V)
     - Temperature (C)
     - Why
   * - P1
     - sf
     - 1.7
     - -40
     - least pass gate voltage at 3 mA
   * - P2
     - fs
     - 1.9
     - 85
     - greatest pass leakage at no load
   * - P3
     - tt
     - 1.8
     - 27
     - typical
   * - P4
     - tt
     - 1.8
     - 85
     - typical, hot
   * - P5
     - ss
     - 1.7
     - -40
     - slow devices, high resistors and capacitors
   * - P6
     - ff
     - 1.9
     - 85
     - fast devices, low resistors and capacitors

The quiescent current is also run at fs, 27 C, 1.9 V, the binding point of the quiescent budget.

What the step asks of a loop
----------------------------

The undershoot row lets VOUT fall at most 60 mV while the load rises by 2.9 mA in 100 ns. COUT alone (50 pF) would lose 2.9 V over the ramp, so the pass current must follow the load within the ramp, and how it can depends on the kind of loop.

An integrating main loop moves the pass gate only through its compensation capacitor. On a1 at tt, 27 C the pass gate must move from 1.454 V at 0.1 mA to 1.000 V at 3 mA (the amplifier output from 1.128 to 0.682 V). The amplifier puts beta gm e into Cm for an error e at VOUT, with beta = 0.2 the divider ratio and gm that of the pair. With e rising to 60 mV over the 100 ns ramp, the output moves beta gm (60 mV)(50 ns)/Cm, so about 0.45 V needs Cm/(beta gm) of at most 6.7 ns, and 13 ns if the error sat at 60 mV for the whole ramp. a1 has Cm = 1.15 pF and about 60 uS per side in the pair, 96 ns. A larger COUT changes nothing in this figure.

A local loop without integration acts as a conductance G from VOUT to the pass current. For a ramp of 2.9 mA in 100 ns into COUT the droop at the end of the ramp is (dI/G)(1 - (1 - exp(-tr/tau)) tau/tr) with tau = COUT/G, so 60 mV needs G of about 48 mS plus the part that tau takes, a gain of at least 0.45 V/60 mV = 7.5 from VOUT to the pass gate at tt, and a crossing G/(2 pi COUT) of at least about 154 MHz at 3 mA with 50 pF. Both mirror poles of a folded local loop count in that crossing.

Supply rejection and the reference
----------------------------------

The reference sets a floor under the supply rejection of every arrangement. With 5 pF on VREF (half the pair's Cgs), VREF follows VIN by -41.5 to -43.2 dB at 10 Hz and by -41.9 to -44.3 dB at 10 kHz over the five corners, -40 to 85 C and 1.7 to 1.9 V, since MN3's drains sit on VIN (``signoff sim signoff/vref_study.toml ref_psrr --schematic``, 2026-12-23). The divider multiplies VREF by five, so no loop can give more than about 28 dB at VOUT with the reference as it is, where the row asks 40 dB at 10 kHz. The study therefore also runs each arrangement with ``-D ref=study/bias_ref_mn3v1.spice``, a variant of the reference whose MN3 drains sit on V1. Its VREF follows VIN by -53.8 to -60.2 dB at 10 Hz and -54.1 to -60.7 dB at 10 kHz (the same command with ``-D schematic=study/bias_ref_mn3v1.spice``), so the loop's own rejection can be judged. That variant moves VREF to 194.9 mV at tt, 85 C, 1.7 V (``signoff sim signoff/vref_study.toml ref --schematic -D schematic=study/bias_ref_mn3v1.spice --corner tt``), below the 196 mV that ref_vref allows, because V1 falls with temperature and MN3's current follows its drain voltage. The VREF study's balance must be redone before the variant can replace the reference.

Arrangements
------------

Every arrangement uses the reference as drawn (``cells/bias_ref.spice``), a divider of 20 res_xhigh_po_5p73 units of 12.5 kOhm with VTAP ten units above VSS and FB after 16, a feed-forward capacitor of 0.97 pF across R1 and a COUT of ten cap_mim_m3_1 units of 50 x 50 um (50 pF). The error amplifier is the draft ``cells/study/ldo_ota_draft.spice`` or a copy of it: a pfet_01v8_lvt pair of ten 25/8 um units a side at 0.2 V into nfet folding sinks, nfet cascodes and a pfet cascode mirror. Its bias master is (V1 - VGS)/R into a pfet diode, about 1 uA at tt, 27 C, so every bias current of these drafts comes from the reference's V1 and falls with temperature. None of them uses a temperature-flat source derived from VREF.

a1, the slow main loop
~~~~~~~~~~~~~~~~~~~~~~

The output stage follows C1 of the plan. The native follower (four nfet_03v3_nvt of 5/0.5 um) drives the pass gate through a level shift of 150 kOhm with 0.8 pF across it, and a 1 uA pfet pull-up takes the gate within 8 to 36 mV of VIN. The follower's sink is a fixed 2 uA and a sink mirrored from a 1/100 pass replica, and a bleed of 30 times a 1/10 replica held off follows the pass leakage. The pass device is 16 fingers of 10/0.35 um. The Miller capacitor (1.15 pF with 25 kOhm) runs from SENSE to the amplifier output. The pair carries about 2 uA a side, so Cm/(beta gm) is about 96 ns.

a1 holds VOUT and the quiescent current, but its no-load loop has a phase that climbs to +218 deg below the crossing at sf and ss, -40 C (the broken loop has a right-half-plane pole), the 10 us start-up takes VOUT to VIN because the pass gate floats low until the bias master runs, and its undershoot is 292 to 556 mV. Its supply rejection at P6 and 3 mA reads 0.0 dB at every frequency, where the dc bench regulates at 1.0068 V, which suggests another operating point in the AC run; it was not examined.

a2, a2b and a2c, the local loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Four pfet_01v8_lvt control devices of 2/0.5 um have their source and body on SENSE and their gate on VG, the amplifier's output. Their drain current is folded twice, by an nfet mirror and then by a pfet mirror of 1:4, into the drive node dn, which is loaded by 70 kOhm to VSS and drives the native follower, the level shift and the pull-up of C1. When VOUT falls, the control current falls, dn and the pass gate fall and the pass device opens, and this inner loop does not pass through the amplifier. The amplifier's inputs are swapped against a1 and it only integrates VG on 0.39 pF, so it sets the DC level that the inner loop holds. Because the control devices sit on SENSE, the loop probe opens both loops. At fs and ff, 85 C the amplifier drives VG down until the control devices sink the pass leakage from SENSE, which takes the place of a leakage-following bleed. A fixed bleed of four nfet units on VOUT raises the no-load pass current. The pass device is 16 fingers of 14/0.5 um.

a2 has a level shift of 148 kOhm, with which dn reached its floor at sf, -40 C and 3 mA. a2b shortens it to 51 kOhm. Both take VOUT to VIN during the 10 us start-up, because the pull-up and the follower's sinks run from the unbiased master. a2c adds a 2 MOhm res_xhigh_po pull-up from VIN to the pass gate, which holds it at VIN until the master runs, and 20 pF of MIM on VREF (see a4).

The inner loop's gain from VOUT to dn is 5.0 to 7.7 and its crossing 84 to 90 MHz at 3 mA (a Middlebrook probe with VG held, not a committed bench), against at least 7.2 and 154 MHz. The phase lag of the nodes nc, np, dn and the follower adds up to 48 deg at 100 MHz, and moving those poles above about 400 MHz needs two to three times the current in dn and both mirrors, about 26 uA more at fs, 27 C, 1.9 V, or about 97 uA against the 80 uA row.

a3, a3b and a3c, the pass gate hung from VIN
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 200 kOhm res_xhigh_po pull-up runs from VIN to the pass gate, and one nfet_03v3_nvt of 0.42/0.9 um, gate on the amplifier output and source on 34 kOhm to VSS, pulls the gate down. The gate is then VIN less the drive current times the pull-up, so the pass device's VSG does not follow VIN, and it reaches VIN with no drive. Four pfet units from the master source about 4 uA into the gate, so that the native's current at the amplifier's lowest output cannot lower it. The drive inverts, so the amplifier's inputs are swapped. The Miller capacitor (4.0 pF) runs from SENSE to the pass gate, around the pass device, and the amplifier output has 200 kOhm with 7.9 pF to VSS. A Miller path into the amplifier's mirror-side folding node read -61 deg at no load at tt (a probe, not committed). A fixed bleed of 69 kOhm and a 1:20 bleed from a held-off replica sit on VOUT. The pass device is 32 fingers of 10/0.5 um, sized from the gate's least voltage at sf, -40 C, 1.7 V and 3 mA (0.683 V, DR37). 20 pF of MIM sit on VREF.

a3 had 26 pass fingers, no capacitor on VREF and a 100 kOhm bleed. It took VOUT to VIN on every start-up. a3b put 10 pF on VREF and 32 fingers, and its no-load phase climbed past +180 deg at -40 C. a3c has 20 pF on VREF, the 200 kOhm with 7.9 pF network and the 69 kOhm bleed, which puts about 18 uA into the pass device at no load.

The step needs the drive to move the pass gate by about 0.33 V through its 4.7 pF within 100 ns, 15 uA more in the native, with at most 60 mV at VOUT: about 0.26 mS from VOUT to the native's current. The path through the amplifier gives beta gm Rc Gn = 0.2 x 35.7 uS x 200 kOhm x 14.5 uS = 21 uS, twelve times short, and 15 uA would need the amplifier output 1.0 V higher, past its range.

a4 to a4f, the fast main loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output stage is a1's with a start-up hold of the pass gate. The amplifier is a copy of the draft with a tail of 12 units (about 6.3 uA a side, 95 uS), nine folding sinks a side and its output-side folding node brought out as FOLD. A capacitor from SENSE to FOLD (3.2 pF) is a transient path through the cascode, and the Miller capacitor from SENSE to the output sets the integration time.

.. list-table:: Integration time of each variant (gm a side from a tt, 27 C operating point)
   :header-rows: 1

   * - Variant
     - Change
     - gm a side (uS)
     - Cm to output (pF)
     - C to FOLD (pF)
     - Cm/(beta gm) (ns)
   * - a4
     - tail 12, pair bodies on the tail, 25 kOhm
     - 88
     - 0.2
     - 0.39
     - 11
   * - a4b
     - tail 16, sinks 12
     - 110
     - 0.1
     - 0.2
     - 4.5
   * - a4c
     - as a4, pair bodies on VIN
     - 98
     - 0.8
     - 3.2
     - 41
   * - a4d
     - pair bodies on V1
     - 95
     - 0.8
     - 3.2
     - 42
   * - a4e
     - a4d with 20 pF on VREF
     - 95
     - 0.8
     - 3.2
     - 42
   * - a4f
     - a4e with 1.15 pF and 19.4 kOhm to the output
     - 95
     - 1.15
     - 3.2
     - 61

An 8 ns integrator crosses near 20 MHz, and a Miller loop then needs the output pole there too: a pass gm of 2 pi x 20 MHz x 50 pF = 6.3 mS, about 290 uA in the pass device at no load, where 4.5 uA flows. The path into FOLD lets the no-load loop cross at 0.9 to 1.6 MHz with 48 to 72 deg, but FOLD is 14 to 21 kOhm from 20 to 170 MHz, where DR36 asks for about 200 Ohm, and alone it oscillates at load (-27 deg at 3 mA with 0.39 pF). a4b's 4.5 ns left 31 to 33 deg at no load at -40 C.

These probes found why VREF matters to the loop's speed. Above its value VREF is pulled back only by picoamperes, and the pair's 2,000 um2 of gate couples it to the tail, so in a step at tt FB fell 47.8 mV and VREF 38.2 mV with it (a4, probe). The pair saw a fifth of the error, and the effective integration time was about 57 ns for a4 and 170 ns for a4d. The same coupling lifts VREF to 0.7 to 1.36 V during start-up, which takes VOUT to VIN. 20 pF of MIM on VREF (a4e, a4f, a3c, a2c) cuts the coupling enough for the start-up value at every point. With the pair's bodies on VIN (a4c), VIN reaches VREF through the gate-to-body capacitance and the rejection falls to about 0 dB.

Figures
-------

The tables below are written by ``dhora study loop`` on 2026-12-23, at the six points and with VTAP open, on the reference as drawn unless the caption names the variant. The final variant of each arrangement and its earlier attempt are given. The earlier variants (a2, a2b, a3, a3b, a4 to a4e) keep their netlists under ``cells/study/`` and were run with the same benches before the benches solved the operating point by sweeping the load (a2b then landed on a point with VOUT at 1.79 V at tt, 27 C and no load), so only their final variants are tabled here. A digest in each caption covers the assembly file only, not the files that it includes.

.. include:: loop_study/a1.rst

.. include:: loop_study/a2c.rst

.. include:: loop_study/a2d.rst

.. include:: loop_study/a2d_mn3v1.rst

.. include:: loop_study/a3c.rst

.. include:: loop_study/a4f.rst

Chosen loop
-----------

The study chooses a2d, the local loop, and ``cells/ldo_output.spice`` holds its output stage as a cell of its own, with kit devices only. At the six points it holds VOUT (0.9934 to 1.0140 V), the phase margin (46.5 to 98.1 deg at 0, 0.3 and 3 mA), the quiescent current (70.2 uA at fs, 27 C, 1.9 V and 75.9 uA at ff, 27 C, 1.9 V) and both start-up rows, and it gives the least undershoot of the four arrangements, 47.2 to 117.0 mV. The row is met at P1 and P5 only. It fails the phase margin row at ss, 1.8 V and 3 mA, at -40 and 27 C, which the six points leave out, since the margin falls as VIN rises. a3c holds the same rows with more margin in current (39.5 uA) and phase, but its undershoot is 273 to 522 mV, and a4f misses the start-up peak.

a2d is a2b with two start-up repairs and a slower outer loop. The 20 pF on VREF of a2c made the outer loop faster, since VREF no longer follows FB through the pair's gates, and left 16.6 to 46.3 deg at no load. Its outer integrator grew from 0.39 to 1.57 pF, which restored 60.6 to 98.1 deg at no load.

Its phase margin at 3 mA is the least of the six points at P5 (46.5 deg) and its gain margin at 3 mA is 6.6 to 9.7 dB, under the 10 dB of the stretch row. On a 1 ms ramp at ss with low resistors and capacitors, the crossing that the corners do not pair, a2d settles at 0.9892 to 1.0041 V but peaks at 1.6957 and 1.5859 V at -40 C (VIN 1.7 and 1.9 V) and at 1.3486 and 1.2809 V at 27 C, against the 1.10 V of startup_peak_slow; at 85 C it does not overshoot (``signoff sim signoff/loop_study.toml startup --schematic -D arr=a2d --corner ss_low_rc --at ramp=1e-3 --at vdd=1.7,1.9 --at temp=-40,27,85``). On the slow ramp the pass device conducts before the master and the amplifier are biased, which the 2 MOhm pull-up holds off only on the 10 us ramp, so a start-up hold tied to the bias master is still needed.

With VTAP carrying the mixer's stated load (``--at vtap_load=1``) at tt, 27 C, 1.8 V, a2d gives 63.0 and 50.5 deg at 0 and 3 mA, 1.0131 V 200 us after the 10 us ramp with no overshoot, and 64.8 mV of undershoot (against 63.4 mV open). The 50 nA lift VOUT by 6 mV, as the 125 mV/uA of the port table gives.

The supply rejection at 10 kHz is 28.2 to 34.9 dB, which the reference bounds as shown above. With the reference variant the loop's own rejection is 33.7 to 50.3 dB: 40 dB is met at every point but P1 (sf, -40 C, 1.7 V), where it is 33.7 to 33.9 dB. With the variant a2d also overshoots by 1510.8 mV on the load release at P1, against 59.7 mV on the reference as drawn. The variant draws MN3's current from V1, which feeds the drafts' bias master, and that interaction was not examined further. The least rejection from 1 MHz to 3 GHz is 15.0 to 30.0 dB.

What the error amplifier must give
----------------------------------

In a2d the amplifier is outside the inner loop. It only sets the level of VG, the control devices' gate, which it integrates on 1.57 pF, so it needs no low-impedance node and no Miller input, and its gm sets the zero of the outer PI loop, 0.2 gm / 1.57 pF, which must stay under the inner loop's no-load crossing (0.5 to 5.2 MHz in the a2d table).

.. list-table::
   :header-rows: 1

   * - Item
     - a2d
   * - gm at the input
     - about 34 uS a side at about 2.1 uA a side (the draft at fs, 27 C, an operating point of a2b, whose DC circuit differs from a2d's only by the 2 MOhm pull-up)
   * - Output range used
     - VG 0.41 V (sf, -40 C, 3 mA) to 0.80 V (ff, 85 C, no load) on a2b, lower while it pulls leakage through the control devices; inside 0.23 V to VIN - 0.3 V
   * - Output capacitance
     - 1.57 pF to VSS and the gates of the four control devices
   * - Miller or transient-path node
     - none
   * - DC gain
     - 47 dB from FB to VG at 10 Hz, measured on an earlier draft netlist at sf, -40 C, no load; DR4 asks at least 60 dB at every corner, and the remaining VOUT error (0.9934 to 1.0140 V) includes VREF's own spread
   * - Offset at 0 and 3 mA
     - the draft's offset makes a2d fail vout_sigma, vout_sigma_temp and vout_sigma_load; the amplifier's current does not change with the load
   * - Current at 0 and 3 mA
     - 10.0 uA from VIN at fs, 27 C, 1.9 V at no load, fixed by the master, so the same at 3 mA

The input common mode is VREF, 0.2 V, and the pair's gate capacitance couples VREF to the tail, so VREF needs 20 pF of MIM to VSS (10,000 um2) or a buffer. The sizing of the amplifier should bring its bias from a temperature-flat source, since the drafts' master follows V1.

Quiescent budget
----------------

a2d draws 70.2 uA at fs, 27 C, 1.9 V and 75.9 uA at ff, 27 C, 1.9 V at no load (``signoff sim signoff/loop_study.toml dc --schematic -D arr=a2d --corner C --at vdd=1.9 --at temp=27 --at iload=0``), against 80 uA. The lines below are from an operating point of a2b at fs, 27 C, 1.9 V (70.68 uA in all), whose DC circuit is a2d's less the 2 MOhm pull-up on the pass gate. The reference's line is the remainder.

.. list-table::
   :header-rows: 1

   * - Line
     - uA
   * - Reference, IBIAS into 0.6 V included (4.41 uA)
     - 8.5
   * - Error amplifier: bias, cascode bias, tail, pfet mirror
     - 10.0
   * - Divider, through the pass device
     - 4.0
   * - Control devices, through the pass device
     - 5.1
   * - First fold into the pfet mirror's diode
     - 7.9
   * - Drive node, the pfet mirror's output into 70 kOhm
     - 18.4
   * - Follower and pull-up, into the follower's sinks
     - 5.3
   * - Fixed sink's diode
     - 2.1
   * - Load-adaptive replica
     - 0.65
   * - Fixed bleed on VOUT, through the pass device
     - 8.6
   * - Total
     - 70.68

The drive node and the two folds take 31 uA, and the poles that limit the inner crossing sit there. Two to three times those currents would move the crossing toward the 154 MHz that the step asks, at about 97 uA.

Comparisons
-----------

``tests/test_loop_compare.py`` runs the loop, step and ring benches on a2d at tt, 27 C, 1.8 V and 3 mA. The ring bench steps 1 mV in series between SENSE and VOUT and prints the first overshoot and the ringing frequency.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Estimate
     - Bench
     - Bound
     - Result
   * - Overshoot from the phase margin (50.5 deg, second-order loop)
     - 17.7 %
     - 21.4 %
     - 30 % of the estimate or 1 point
     - holds
   * - Ringing frequency from the margin and the crossing (86.4 MHz)
     - 94.8 MHz
     - 139.5 MHz
     - 30 %
     - listed miss
   * - Droop of a proportional loop, dI/(2 pi fc COUT) at the end of the ramp
     - 104.9 mV
     - 63.4 mV
     - 1.4 times
     - listed miss

The droop estimate takes the 3 mA crossing for the whole ramp and leaves out the outer integrator, which adds gain below the crossing, so it reads 1.66 times the bench. The ringing runs faster than a second-order loop of that margin, since the mirror and drive-node poles sit near the crossing. On a1 at 3 mA the droop estimate gave 406.2 mV against 425.5 mV, and at no load a1 rang with 36.2 % at 192.7 kHz where its margin of 44.8 deg predicts 23.5 % at 253 kHz (a run outside the tests).

The probe itself is checked on ideal stand-ins in ``tests/test_loop_probe.py``: a loop with one path (61.06 deg by hand and by the probe) and one with a capacitor from SENSE back into the amplifier output (68.65 deg at 43.29 MHz by hand, 68.65 deg at 43.30 MHz by the probe). A single voltage injection reads 85.4 deg there. The gain margin is read at the first sweep point past -180 deg, 0.9 dB above the true 19.05 dB on that stand-in at 40 points a decade.

What stays open
---------------

- Undershoot. The best arrangement, a2d, gives 47.2 to 117.0 mV against 60 mV, met at P1 and P5. Four arrangements in 14 netlists were recorded, and the analysis above gives each kind of loop's requirement: the integrating loops reach 61 ns of integration time at best against about 8 ns, and the local loop 70 to 102 MHz of crossing at 3 mA against about 154 MHz, which costs about 17 uA more than the quiescent row leaves. The row stays pending with its best figure.
- Supply rejection at 10 kHz. The reference bounds it to about 28 dB, and the reference variant that rejects VIN by 54 to 61 dB moves VREF out of its row at 85 C. With that variant a2d still misses 40 dB at P1 (33.7 dB).
- The start-up peak on the 1 ms ramp at ss with low resistors and capacitors (1.28 to 1.70 V at -40 and 27 C), which needs a start-up hold of the pass gate tied to the bias master.
- The phase margin at ss, 1.8 V and 3 mA, at -40 and 27 C, which a2d fails. The six points hold ss only at 1.7 V, and the margin falls as VIN rises.
- The output spread with the draft amplifier. Its offset makes a2d fail vout_sigma, vout_sigma_temp and vout_sigma_load.
- The error amplifier's sizing, offset, gain of 60 dB and flat bias, and the 20 pF on VREF, come with the amplifier.
- Not run in this study: VTAP loaded, mismatch samples, the step at 0.3 mA, the extracted netlist.
