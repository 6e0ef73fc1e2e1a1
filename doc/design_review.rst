Design review
=============

The plan was reviewed before circuit work, each time by reviewers who saw only the
specification and the plan. The first review (R1 to R8) changed the plan before any netlist
existed. The second review (S1 to S6) worked cases through the revised plan by hand, and each
case was then run on the first-cut transistors. The revision for corner-robust gain was
reviewed before it was built (R9 to R14), against the first cut's corner runs and a study on
the kit. Severity is blocker, serious or minor. Figures named "signoff run" are from the
``signoff run`` of signoff/bosinvlna.toml with lna_core drawn and extracted and the other
blocks schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - At L = 0.13 um an inverter biased at VDD/2 has under 10 mV of overdrive at ss, 1.14 V
       and -40 C, so SBI1 current and gain collapse.
     - blocker
     - The inverter length is taken from a sweep of one SBI over 0.13 to 0.5 um (``make
       sbichar``, schematic). L = 0.18 um
       with Wp/Wn = 2.5 is the shortest length with at least 80 mV on each device at ss_cold
       (85 and 90 mV) and an inverter fT above 10 GHz there (14 GHz).
     - bench sbichar, ``make sbichar``, records/sbichar.txt
   * - R2
     - A follower matched to its load keeps half its open-circuit gain (about -9 dB), so the
       first plan reached only 6 to 8 dB of S21.
     - blocker
     - The follower is budgeted at -9 dB and the gain is recovered by a low Rout through the
       output step-down.
     - bench follower (open-circuit gain 0.76 and Rout 378 ohm at tt in the revised design,
       ``make typical``, schematic follower), bench sparam
   * - R3
     - An 80 uA follower cannot carry the load current at the compression point.
     - blocker
     - The follower bias is sized for the peak load current (see S5).
     - bench compression, row follower_headroom
   * - R4
     - 19 dB from the SBI1 gate to the SBI2 output at typical swings the SBI2 output past
       250 mV at ff_hot, so ip1db falls to -35 to -38 dBm.
     - serious
     - The core gain is set near 17 dB at typical. The spread across corners is still open
       (see S1).
     - row core_gain_ceiling, row sbi2_swing, bench compression at ff_hot
   * - R5
     - The noise budget omitted the Rf1 term of a matched shunt-feedback stage.
     - serious
     - The noise bench prints the share of Rf1, SBI1, INV, Rf2 and SBI2 in the input-referred
       noise, and the budget carries the Rf1 term.
     - bench noise
   * - R6
     - With fb tied to in inside the core, extraction merges the nets and Tian's probe has
       nowhere to go.
     - serious
     - lna_core brings out sum, fb1 and fb2, bosinvlna ties them, and the loop bench opens the
       ties around the core.
     - bench loop, row loop_margin (72 deg or more, signoff run); LVS of the seven core pins
       in signoff/lna_core.toml
   * - R7
     - Trip mismatch of small INV devices takes most of the SBI2 swing.
     - minor
     - INV devices have WL of at least 0.5 um2 (5.2 x 0.18 and 13 x 0.18 um in the revised
       core).
     - bench sparam prints sbi2_offset_mv for the ten mismatch samples; sigma 8.8 mV at
       ss_cold (records/mismatch.txt)
   * - R8
     - An output winding returned to ground at the mixer gate removes its bias.
     - minor
     - The output network starts with a series cap_cmim, so the mixer gate keeps its 0.5 V.
     - every bench prints mixer_gate_v

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The Cherry-Hooper gain is gm times Rf2, not a resistor ratio, so gain follows gm across
       corners. The first cut confirms it (``signoff run``, schematic): S21 is -5.9 dB at ss_cold
       and 17.6 dB at ff_hot against 11.9 dB at typical.
     - blocker
     - The architecture was revised and reviewed again (R9 to R14). The revised core gives
       11.9, 5.1 and 12.3 dB at tt, ss_cold and ff_hot (signoff run). ss_cold is still short
       and listed in signoff/pending.
     - rows s21_band, gain_awake and core_gain_ceiling at ss_cold and ff_hot
   * - S2
     - With the INV, Rf2 and SBI2 terms counted, typical NF is near 5.6 dB, not 4.6 dB.
     - serious
     - Confirmed on the first cut (5.8 dB, ``signoff run``, schematic). The noise bench lists
       INV, Rf2 and SBI2 separately. The revised core gives 4.38, 5.88 and 4.36 dB at tt,
       ss_cold and ff_hot (signoff run).
     - bench noise, row nf_band
   * - S3
     - No planned run has fast transistors with high resistance or slow ones with low
       resistance.
     - serious
     - ``make crossings`` runs the shortest benches at ss_cold and ff_hot with the passives at
       the other extreme, as well as the supply and resistor crossings.
     - records/crossings.txt
   * - S4
     - A signed model error passes the model_nf row however low the model reads.
     - serious
     - nf_error_db is the absolute difference of the cascade and the whole LNA (0.12, 0.22
       and 0.09 dB at tt, ss_cold and ff_hot, signoff run). A model 1 dB below and one 1 dB
       above the transistors both give 1 dB.
     - tests/test_model.py (test_model_one_db_below_and_above_the_transistors), row model_nf
   * - S5
     - The follower bias was taken from an rms current used as a peak, so it cuts off each
       cycle at -32 dBm.
     - serious
     - The follower carries 195 uA at typical into the 1 kohm output network of the revised
       plan, and the compression bench prints its least channel current at -32 dBm at every
       corner (23, 52 and 59 uA at tt, ss_cold and ff_hot, signoff run).
     - row follower_headroom
   * - S6
     - Taking the final bias from the last wake sample lets any slow exponential pass.
     - serious
     - The wake bench takes each final bias from a separate operating point with pd low, and
       fails when a node never enters its band.
     - row wake_settle, tests/test_wake.py

Revision for corner-robust gain
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R9
     - With INV and SBI2 each on its own resistor-fed rail, their trip points no longer match
       the SBI1 output and SBI2's current falls to zero.
     - blocker
     - SBI1, INV and SBI2 share one vdd_core behind one Rs. SBI2 alone on vdd_sw was tried
       and lost more gain at ss_cold (doc/failures.rst).
     - bench sparam prints sbi2_offset_mv at every corner (-8.7, -7.5 and -7.8 mV, signoff
       run) and over ten seeds at ss_cold (sigma 8.8 mV, records/mismatch.txt); bench wake
       checks each stage bias
   * - R10
     - SBI1's PMOS signal current returns through vdd_core, whose decap is the only AC path,
       so the rail couples the stages, most of all near 0.1 GHz.
     - serious
     - The decap is 4.5 pF (14 ohm at 2.44 GHz) and its Rs time constant is 1 ns.
     - bench stability from 0.1 GHz (k at least 243 and mu at least 1.007, signoff run) and
       bench loop on the extracted core (72 deg or more)
   * - R11
     - About 2.5 times the width for the same current lowers the inverter fT to about
       10 GHz at ss_cold, so a stage with a fan-out of one loses gain in band.
     - serious
     - Confirmed. The rail SBI has an fT of 10.7 GHz at ss_cold against 14.7 GHz bare
       (records/sbichar.txt). SBI1 is 1.7, INV 1.9 and SBI2 4 times the
       first-cut width. Each stage loses about 4 dB from tt to ss_cold at 2.44 GHz. This is
       the cause of the s21_band miss (doc/failures.rst), listed in signoff/pending.
     - bench sparam prints sbi1_gain_db and cherry_hooper_gain_db (10.1 and 10.0 dB at tt,
       6.0 and 5.8 dB at ss_cold, signoff run)
   * - R12
     - rhigh spreads about 25% with its corner and 5% in mismatch, so Rf2 in rhigh can lose
       the Cherry-Hooper gain with tt transistors and res bcs.
     - serious
     - Kept in rhigh. Its coefficient (-2319 ppm/K, records/sbichar.txt) works against gm as
       planned. At tt_rbcs_cwcs S21 is 9.9 dB, over the 7 dB row, and at res wcs the higher
       gain costs ip1db at three crossings, which are listed in signoff/pending.
     - ``make crossings`` (records/crossings.txt); s21_mismatch over ten seeds at tt (11.8 to
       12.7 dB, signoff run)
   * - R13
     - Stepping 50 ohm up to about 2 kohm needs a loaded Q near 6 at the gate, so the cap
       corners shift the match by more than the band's half-width.
     - serious
     - The input resistance was raised to about 1.4 kohm, not 2 kohm, and the network was
       fitted at tt. S11 is -25.2, -14.5 and -14.6 dB at tt, ss_cold and ff_hot (signoff
       run), and -17.0 dB or better at every crossing.
     - row s11_band; ``make crossings`` at cap bcs and wcs
   * - R14
     - The passive means may still leave ss_cold short, because the current near two stacked
       thresholds at ss_cold is capped near 40 to 45% of typical for any resistor.
     - blocker
     - Confirmed. Three attempts on the revised core (doc/attempts, attempts 4 to 6) reach at
       most 6.5 dB at ss_cold, at 0.98 mW. s21_band and gain_awake at ss_cold stay in
       signoff/pending with their best figure.
     - doc/attempts; signoff/pending
