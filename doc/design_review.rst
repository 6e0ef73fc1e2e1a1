Design review
=============

The plan was reviewed twice before circuit work, each time by reviewers who saw only the
specification and the plan. The first review (R1 to R8) changed the plan before any netlist
existed. The second review (S1 to S6) worked cases through the revised plan by hand, and each
case was then run on the first-cut transistors. Severity is blocker, serious or minor.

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
     - bench follower (open-circuit gain 0.75, Rout 266 ohm at tt), bench sparam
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
     - bench loop, row loop_margin; LVS of the seven core pins once the core is drawn
   * - R7
     - Trip mismatch of small INV devices takes most of the SBI2 swing.
     - minor
     - INV devices have WL of at least 0.5 um2 (2.8 x 0.18 and 7 x 0.18 um).
     - bench sparam prints sbi2_offset_mv for the ten mismatch samples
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
     - Open. A fix needs stage gains set by ratios of like inverters, which changes the
       architecture and goes to review first. Listed in signoff/pending.
     - rows s21_band, gain_awake and core_gain_ceiling at ss_cold and ff_hot
   * - S2
     - With the INV, Rf2 and SBI2 terms counted, typical NF is near 5.6 dB, not 4.6 dB.
     - serious
     - Confirmed at typical (5.8 dB, ``signoff run``, schematic). The noise bench lists INV,
       Rf2 and SBI2 separately.
       The corner figure is open with S1. Listed in signoff/pending.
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
     - The model is not built yet. Its nf_error_db must be the absolute difference, tested
       with the model 1 dB below and 1 dB above the transistors. Listed in signoff/pending.
     - the model's unit tests, when built
   * - S5
     - The follower bias was taken from an rms current used as a peak, so it cuts off each
       cycle at -32 dBm.
     - serious
     - The follower carries 316 uA at typical (compression bench, schematic), and the
       compression bench prints its least channel current at -32 dBm at every corner.
     - row follower_headroom
   * - S6
     - Taking the final bias from the last wake sample lets any slow exponential pass.
     - serious
     - The wake bench takes each final bias from a separate operating point with pd low, and
       fails when a node never enters its band.
     - row wake_settle, tests/test_wake.py
