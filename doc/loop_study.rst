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
