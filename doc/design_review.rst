Design review
=============

The plan was reviewed before circuit work, each time by reviewers who saw only the
specification and the plan. The first review (R1 to R8) changed the plan before any netlist
existed. The second review (S1 to S6) worked cases through the revised plan by hand, and each
case was then run on the first-cut transistors. The revision for corner-robust gain was
reviewed before it was built (R9 to R14), against the first cut's corner runs and a study on
the kit. The revision for the calibrated core rail (R15 to R30) was reviewed against the
drawn core's runs, studies on the kit and a reading of the layout and the model, and its
findings were then built or left open as the third table says. The revision for calibration
on any die (R31 to R44) was reviewed against a study over the kit's corner space and by a
fresh reader, and its fixes replace those of R25, R29 and R30 where they differ: the rule
reads two currents into a class, and the single rhigh segment became a knob of three rppd
segments. The revision that draws the whole IP as one hard macro (R45 to R55) was reviewed
by a fresh reader before it was finished and against its own runs. Severity is blocker,
serious or minor. The figures of the first four tables are
from the runs of their time. Figures named "signoff run" are from the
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
     - SBI1, INV and SBI2 share one vdd_core, first behind one Rs and now behind the trimmed
       lna_rail. SBI2 alone on vdd_sw was tried and lost more gain at ss_cold
       (doc/failures.rst).
     - bench sparam prints sbi2_offset_mv at every corner (-8.7, -7.5 and -7.8 mV, signoff
       run) and over ten seeds at ss_cold (sigma 8.8 mV, records/mismatch.txt); bench wake
       checks each stage bias
   * - R10
     - SBI1's PMOS signal current returns through vdd_core, whose decap is the only AC path,
       so the rail couples the stages, most of all near 0.1 GHz.
     - serious
     - The decap is 4.5 pF (14 ohm at 2.44 GHz). Behind the first Rs its time constant was
       1 ns, and behind the rail ladder at its top code (1.10 kohm at tt) it is 5 ns.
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
       run), and -16.97 dB or better at every crossing (ss_cold_pbcs the highest).
     - row s11_band; ``make crossings`` at cap bcs and wcs
   * - R14
     - The passive means may still leave ss_cold short, because the current near two stacked
       thresholds at ss_cold is capped near 40 to 45% of typical for any resistor.
     - blocker
     - Confirmed. Three attempts on the revised core (doc/attempts, attempts 4 to 6) reach at
       most 6.5 dB at ss_cold, at 0.98 mW. s21_band and gain_awake at ss_cold stay in
       signoff/pending with their best figure.
     - doc/attempts; signoff/pending

Calibrated core rail
--------------------

The third round reviewed the revision that makes the rail resistance a trim code. Figures
named "signoff run" are from the ``signoff run`` of signoff/bosinvlna.toml at the five
locked corners, with lna_core extracted and each bench on the code that the calibration
rule gives. "Study" figures are from ``signoff sim`` on a scratch configuration with a
hand-set code, which is not a row.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R15
     - The three corners did not bound the rows. At fixed Rs the crossings gave S21 of 2.6 dB
       with ss transistors, 1.14 V, -40 C and bcs passives, and 19.8 dB with ip1db of
       -37.9 dBm at ff, 1.26 V, -40 C and wcs passives.
     - blocker
     - Five locked corners (tt, ss_cold, ss_hot, ff_cold, ss_cold_hv), each the worst case
       of some rows, and ten crossings outside CI.
     - ``signoff run`` at the five corners; ``make crossings`` (records/crossings.txt)
   * - R16
     - A fixed rail resistance cannot hold the gain, because only 35 mV fell across the
       230 ohm Rs at the old ss_cold while 197 mV fell at ff_hot.
     - blocker
     - lna_rail, a binary rsil ladder of 10 to 160 um with PMOS bypass switches (39 ohm at
       code 0 and 1.10 kohm at code 31, tt), set by the calibration rule of
       bench/trim.inc from the table that ``make calibration`` writes.
     - every whole-LNA bench prints tester_ua, cal_bin, cal_code and cal_low_gain;
       records/calibration.txt
   * - R17
     - The trim alone leaves the slow corners short, because rhigh Rf2 at its low corner
       takes the Cherry-Hooper gain.
     - serious
     - Resized for the slow corners with the trim holding power and the fast gain: INV
       10.4/26 um, Rf1 50 um of rppd and Rf2 3.2 um of rhigh. S21 in band is at least
       8.41 dB at ss_cold and 10.0 dB at ss_hot, and NF at most 4.35 and 5.02 dB there
       (signoff run).
     - rows s21_band, gain_awake and nf_band at ss_cold and ss_hot
   * - R18
     - The follower and SBI2 clip at the fastest corner, and the SBI2 offset adds about
       3 sigma to the swing.
     - serious
     - The rule puts in the low-gain segment at ff_cold, where ip1db is -31.69 dBm with
       52 uA left in the follower (signoff run). The SBI2 offset sigma is 18.4 mV over the
       ten seeds at tt, and the sbi2_swing row now adds three sigma to the swing. It misses
       at every corner (256 to 310 mV against 250 mV) and stands in signoff/pending with
       three attempts on the trimmed design (doc/attempts, sbi2_swing 4 to 6).
     - bench compression (sbi2_swing_mv, sbi2_excursion_mv, follower_min_ua); rows
       sbi2_swing and follower_headroom
   * - R19
     - The drawn Rs of seven pieces measured 257 ohm against the schematic's 230 ohm, and
       LVS hid the difference.
     - serious
     - Rs has left the core. lna_rail is drawn with each rsil segment as one straight piece,
       as its schematic writes it, so LVS and the schematic agree piece for piece. The model's block benches now take the devices of the extracted
       core from the simulated netlist, so they and every other bench run the drawn
       devices, and a schematic that differs from the drawing is left to LVS (planted fault
       tests/faults/short_feedback.patch, Rf1 written 5 um long, fails LVS of lna_core).
     - LVS of lna_core and its two faults (signoff/lna_core.toml); the core current on the
       schematic and on the extraction in doc/datasheet.rst
   * - R20
     - One Via1 cut carried the whole core current, 104% of its limit at tt.
     - serious
     - Cut arrays and 2 um rails on every path of vdd_core and vss, sized for 2 mA against
       the 1.56 mA that the core draws at code 0 with ff transistors, 1.26 V and 85 C
       (schematic operating point of that design). With Rf2 in rppd the whole LNA draws at
       most 1.745 mA at code 0 over the 45 corner dies (ff, bcs resistors, 85 C, 1.26 V,
       calibration sweep), of which about 0.25 mA is the follower's. The hand check is
       below.
     - hand check below; DRC and LVS in signoff/lna_core.toml
   * - R21
     - The input gate line has about 25 ohm before it splits and one-sided gate contacts,
       which cost 0.26 to 0.35 dB of NF in a resistance-and-capacitance extraction.
     - serious
     - Partly fixed in the redrawn core, and open. The SBI1 gates use one unit finger of
       1.1 and 2.75 um, contacted at the track side through four via1 cuts a pad, with four
       via2 cuts to a 0.7 um input track and four via3 cuts from the input capacitor's tab.
       The hand figure below is 12 ohm from the capacitor's plate to the gates against
       about 26 ohm before, not the few ohm asked. In a study on the interleaved draft
       (outside the project, extracted), contacting the far ends too put 13 fF more on in,
       which costs more than 12 ohm does against the 1.4 kohm source. With the core's resistance extracted the noise bench
       reads 0.12 dB more at tt (4.91 against 4.79 dB) and 0.13 dB more at ss_cold, against
       0.26 to 0.35 dB before (records/noise_rc.txt). Sign-off stays capacitance-only.
     - hand figure below; records/noise_rc.txt (``make noise_rc``); signoff/pending
   * - R22
     - Matching and isolation of the core are partial: no dummies, unequal unit fingers,
       SBI2 outside the common centroid, a close n-well edge and no guard rings.
     - serious
     - One unit finger for all three inverters (1.1 um NMOS, 2.75 um PMOS), SBI1 and SBI2
       split either side of INV (sbi1a sbi2a inv sbi2b sbi1b) so that all three share one
       centroid, a two-finger dummy at both ends of each row, the n-well 2.9 um past every
       PMOS with an n+ ring 2 um out, a p+ ring around the transistor rows and one around the
       core, both on the substrate net sub, which bosinvlna joins to vss outside the core.
       SBI1 shares its ring with the INV and SBI2 columns that the centroid interleaves
       with it, so it has no ring of its own. The SBI2 offset over ten seeds is 37.8 mV
       sigma at tt and 24.9 mV at ss_cold, against 33.0 and 21.6 mV on the former core
       (records/mismatch.txt), so the layout does not lower it: the mismatch of the
       narrower unit finger, not the gradient that the centroid cancels, sets it. The
       sbi2_swing row still carries the former 33.0 mV (measure/compression.py).
     - records/mismatch.txt (``make mismatch``, ten seeds at tt and ss_cold); DRC and LVS
       in signoff/lna_core.toml
   * - R23
     - model_nf agrees by construction, because the Friis cascade with available gains at
       the true source impedances is exact for linear blocks.
     - serious
     - Confirmed and kept as a decomposition check. doc/model.rst and the README describe
       the row so. The block benches run the devices of the extracted core (R19), and each
       prints the share of its output noise from generators outside its block, at most
       0.17% at the five corners (``signoff sim`` of the model bench), beside a cascade with
       that share silenced. nf_error_db is 0.000 to 0.019 dB there, against 0.23 to 0.36 dB
       when the block benches ran the schematic devices. The planted fault
       tests/faults/noiseless_transformer.patch writes the input transformer's windings
       noiseless and moves nf_error_db to 0.63 dB at tt, which no other row sees.
     - row model_nf at the five corners; fault noiseless_transformer
   * - R24
     - A code set once goes stale when the temperature or the supply moves.
     - serious
     - The rule reads the table by temperature and supply step. ``make crossings`` runs the
       rule on the 45 corner dies at every step edge passed by the reading errors, so each
       point runs the code of the neighbouring step (records/crossings.txt), and ``make
       codestep`` steps the code across the 01111 to 10000 carry during a tone at the five
       corners (records/codestep.txt).
     - ``make crossings``; ``make codestep``
   * - R25
     - A search on the exact operating condition is an oracle that no chip has.
     - blocker
     - The bin is the supply current at code 16, 27 C and 1.2 V (pd low less pd high), as a
       tester reads it. The code comes from the table by bin, a temperature step (edges at
       -30, -10, 13.5, 38.5 and 67.5 C) and a supply step (edges at 1.155, 1.185, 1.215 and
       1.245 V). No rule reads S21 or NF. The resistor corner is carried by the dies of the
       table, each in its own bin.
     - every bench prints its bin and code; records/calibration.txt
   * - R26
     - Under calibration the compression case moves to slow transistors at the high supply
       and cold, where the code holds the core gain but the follower is slow.
     - serious
     - Confirmed. At ss_cold_hv the rail code alone gave ip1db of -32.84 dBm at code 24
       (study), because the starved core compresses. The rule puts the low-gain segment in
       there at code 0, which gives -27.69 dBm with 8.43 dB of S21 in band (signoff run).
     - bench compression at ss_cold_hv and ff_cold; row ip1db
   * - R27
     - A search that re-parses the deck could draw a new mismatch sample at each step.
     - serious
     - The pins are driven by voltage sources and moved with alter and op, and temperature
       with option temp, with no reset. The rail register powers up at cal_start_code.
       ``make same_sample`` runs the sparam bench on mismatch seeds 1 and 2 at tt and
       ss_cold, once from code 0 and once from code 31. All 23 printed figures agree to the
       digit for every seed, and 19 of them differ from the run without mismatch, so each
       seed is one die through the rule (records/same_sample.txt).
     - ``make same_sample``; tests/test_rule.py
   * - R28
     - One block alone on lna_rail carries only its own current, so its block bench sits at
       another vdd_core and may land on another code.
     - serious
     - Every deck of the model bench is the whole LNA with its core and follower on lna_rail,
       cut only at the signal ports, and applies the rule on the whole LNA before it cuts.
       Each stage takes its supply through its own 0 V source, and the bench prints
       vdd_core and the SBI1, INV, SBI2 and follower currents of every deck beside the whole
       LNA's. It stops when a deck lands on another reading, class, code or knob, or lies
       more than 2 mV or 1% away. The largest differences at the five corners are 0.01 mV
       and 0.30% (INV at ff_cold, ``signoff sim`` of the model bench).
     - bench model; tests/test_model.py
   * - R29
     - A switch at a self-biased node has too little overdrive at ss, 1.14 V and -40 C.
     - serious
     - lna_gain_switch: an NMOS (10/0.13 um) between two cap_cmim blocks, its channel held at
       vss through rhigh, across a 0.45 um rhigh segment in parallel with Rf2. The knob of
       three segments replaced it (R39); its couplings are now 0.25 pF (R49).
     - bench sparam prints cal_low_gain and low_gain_step_db, the S21 step of the segment
       at the rule's code, at every corner
   * - R30
     - On the schematic the trimmed design met the rows with a tt window of about 1 dB and
       no S21 margin at ss_cold_hv once extraction is counted.
     - serious
     - The low-gain segment was sized at 0.45 um so that ss_cold_hv keeps 1.4 dB of S21
       margin and ff_cold 0.3 dB of ip1db margin. At tt the table's code 18 leaves 0.43 dB
       on gain_typical and 0.45 dB on ip1db (signoff run), a window of three codes.
     - rows at the five corners; records/calibration.txt

Calibration on any die
----------------------

The fourth round reviewed the calibrated rail against the 45 dies of the kit's corner space
and a fresh reading of the revision "Calibration on any die" (R31 to R44). The revision was
built as follows: Rf2 and a knob of three binary rppd segments, readings at codes 0 and 16
with a tester error, classes, and a table trained on the 45 dies with each cell held over its
widened step. "Sweep" figures are from the calibration sweep on the extracted core
(``make calibration``, records/calibration.txt).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R31
     - The bin of one current held only on the six dies of the table, and the current does
       not see the capacitor corner.
     - blocker
     - Two readings, at codes 0 and 16, give eight classes: the code 0 current separates the MOS
       corner and the ratio the rsil corner. The table is trained on all 45 dies, and each
       class holds every die that its readings reach within the tester error, so the three
       capacitor corners share every cell.
     - ``make calibration`` (records/calibration.txt); ``make crossings`` on the 45 dies
       (records/crossings.txt)
   * - R32
     - A cell chosen at its grid point fails inside its own step.
     - serious
     - Every cell is judged at every sweep point inside its step widened by 4 C or 10 mV on
       each side (R39), the range ends and the nominal point included.
     - records/calibration.txt; ``make crossings`` at each edge passed by the widening
   * - R33
     - S21 did not stand for compression on slow dies cold at the high supply, and one coarse
       segment could not hold S21 and ip1db together there.
     - serious
     - The knob has three binary segments with steps of 1.30 to 2.29 dB at ss_cold on the
       rule's code 0 and 1.08 to 1.67 dB at tt on the rule's code 9 (sparam bench, signoff
       run), and compression is judged directly: a tone at -31.5 dBm must lose less than 1 dB
       against a -50 dBm tone at each cell's two members nearest compression
       (bench/tone.sp). On the former core 16 of the 240 reachable cells still lost 1.00 to
       1.31 dB there (doc/attempts, table_ip1db 1 to 3). The table trained on the redrawn
       core leaves 25 cells short: 15 on S21 (0.19 to 1.44 dB), 9 on the tone check (0.01 to
       0.34 dB) and one on NF, all in signoff/pending.
     - records/calibration.txt (tone checks); the compression bench at the weakest members
       in records/crossings.txt
   * - R34
     - With the one segment the fast dies drew up to 2 mW.
     - serious
     - The knob lowers the Cherry-Hooper gain, and the least supply current breaks the ties
       among good settings. At the five corners the largest supply power is 0.918 mW, at
       ff_cold (signoff run). The 1.389 mW over the 45 corner dies at the step edges (sf
       transistors, bcs resistors, 71.5 C, 1.225 V, code 0 and knob 6, ``make crossings``)
       is a record of the design before the macro and the former table, not run again.
     - largest power in records/crossings.txt and records/statistics.txt, doc/datasheet.rst
   * - R35
     - The 0.45 um rhigh segment was shorter than the kit's least salicide block.
     - serious
     - Every segment is rppd of at least 2.5 um (10, 5 and 2.5 um, 0.5 um wide), and Rf2 is
       14 um of rppd. The knob is drawn and its DRC is clean.
     - DRC of the drawn Rf2 (signoff/lna_core.toml) and of the knob
       (signoff/lna_gain_switch.toml)
   * - R36
     - The reading took pd as the deck left it, so a deck that started powered down read
       0 uA.
     - serious
     - The rule drives pd low for its readings and restores it, and a reading outside the
       training dies by more than the tester error stops the deck with a "calibration:"
       line.
     - tests/test_rule.py (a deck that starts with pd high reads the same; a reading out of
       range stops the deck)
   * - R37
     - The compression steps were too short to settle.
     - serious
     - Every step after the -60 dBm reference lasts 150 periods, and the post fails a step
       whose gain moved by more than 0.01 dB between its last two 20-period windows. The
       worst drift is 0.0048 dB, at ss_cold_hv on the schematics with wire loads
       (``signoff run signoff/bosinvlna_schematic.toml``), and 0.0016 dB at tt
       extracted (``signoff sim`` of the compression bench).
     - bench compression (step_drift_db); tests/test_compression.py
   * - R38
     - The off gain switch conducts at large swing.
     - minor
     - Measured for every setting at the five corners on the rule's code (replica channel
       current over 1 uA under a stepped tone), on the design before the macro (1 pF
       couplings) with the former table: at that table's settings every off switch
       conducted only above -28.0 dBm, and settings 0 to 3 at ff_cold and 0 at tt and
       ss_cold_hv conducted at or below -32 dBm. The drawn knob was not run, and that
       stands in signoff/pending.
     - ``make knob`` (records/knob.txt), doc/datasheet.rst
   * - R39
     - A cell good over its own step did not cover the sensor and monitor errors.
     - serious
     - Each cell holds over its step widened by the sensor error (2 C) and the hysteresis
       (2 C), or the monitor error (5 mV) and the hysteresis (5 mV). The supply steps stay at
       30 mV. On the design before the macro with the former table, the 45 dies missed no
       S21, S11 or NF point of 5400 at the edges passed by the widening (least S21 7.50 dB,
       most S11 -9.51 dB, most NF 5.63 dB), and the compression bench missed ip1db at 7 of
       the 10 weakest members, -32.02 to -32.62 dBm, all in the 16 cells that the former
       table left short. The record was not run on the present design, which misses S21 at
       four of the five corners and NF at ss_hot (signoff run); that stands in
       signoff/pending.
     - ``make crossings``: each edge passed by the widening with the reading left on the far
       side
   * - R40
     - The corner dies tie together resistor kinds that the kit varies independently.
     - serious
     - Rf2 and the segments are rppd with Rf1, so the gain rests on one sheet. Thirty dies
       drawn from the kit's statistical sections with their mismatch are calibrated by the
       rule and run at the middle of every step. With the group edges at the geometric mean
       of the corner dies, 8 dies read just above an edge took a faster group's setting and
       missed S21 at 141 points; with the edges 0.8 of the way to the faster group, S21
       missed at 2 of 1680 points (seed 11 at 1.14 V, 6.78 and 6.83 dB at -40 and -35 C),
       and S11 and NF held. Both are records of the design before the macro and its tables,
       not run on the present design, which misses S21 at four of the five corners (signoff
       run).
       Compression is not judged on these dies.
     - ``make statistics`` (records/statistics.txt)
   * - R41
     - No production test can read the IP's gain.
     - serious
     - The rule reads no gain. Each reading carries a tester error of 1%, applied in the deck
       with opposite signs on the two readings (the default of bench/trim.inc), and the
       capacitor spread is carried by every cell.
     - every bench prints tester_i0_ua and tester_i16_ua with the error applied
   * - R42
     - The least current among good settings put every cell on a row.
     - serious
     - A setting is good only with margins: 0.5 dB on S21 (three sigma of the mismatch spread
       at the old ss_cold), 1 dB on S11, 0.3 dB on NF, 0.5 dB on the compression level, and
       the main figure at 10.25 dB with the power 5% under its row for the tt die. The
       least current breaks the ties among them.
     - records/calibration.txt
   * - R43
     - The model's block decks took their readings on a cut LNA.
     - serious
     - Every cut tie starts at 1 mohm and every block source off, so the rule reads the whole
       LNA; the deck opens the ties and turns its source on afterwards. The bench stops when
       a deck's readings, class, code or knob differ from the whole LNA's.
     - bench model at the five corners; tests/test_model.py
   * - R44
     - A partial step closes the die that no single segment could.
     - serious
     - Confirmed with the three-segment knob. On the ss dies with bcs resistors and
       capacitors at -40 C and 1.26 V the table takes knob 1 at code 9, whose tone loses
       0.67 dB at -31.5 dBm (records/calibration.txt), and the cells of the ss classes at the
       highest supply step hold. Rf2 is 14 um of 0.5 um rppd (7.4 kohm).
     - records/calibration.txt at the ss dies with bcs resistors, and records/crossings.txt

The whole IP as one hard macro
------------------------------

The revision that draws every block and assembles the macro (plan, "Layout") went to one
fresh reviewer, who read only the specification and the revision. Its findings are R45 to
R52; R53 to R55 were met while building it, and R56 after it. "CI run" figures are from the ``signoff run`` of
signoff/bosinvlna.toml with every block drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R45
     - The table is trained on the kit's corner dies and nothing shows that it was trained
       on the present extraction, so it can go stale against the layout, as this revision
       showed.
     - serious
     - The readings are the tester's own supply currents with their error (R41), so the
       rule is no oracle. The table was trained again on the drawn core. It is trained with
       the other blocks as schematics, so it does not see the gain that their extraction
       costs, and a check that the training netlists equal the present extraction is not
       built. Both are open.
     - records/calibration.txt; signoff/pending
   * - R46
     - The power budget does not close with the core's row ceiling of 420 uA and a follower
       of about 0.25 mA.
     - minor
     - The locked power row (0.8 mW at tt) is judged on the rule's code, and the macro's
       own row holds its supply current under 667 uA at tt.
     - rows power and macro_supply
   * - R47
     - The knob's switch nodes float, and its series couplings weaken the steps.
     - minor
     - Not a fault of the circuit: every switch node is held at vss by two rhigh holds,
       which the revision's summary left out. The steps move with the smaller couplings,
       and the table is trained on the drawn knob. The sparam bench prints S21 at all eight
       settings at every corner.
     - bench sparam (knob0_s21_db to knob7_s21_db); signoff/lna_gain_switch.toml
   * - R48
     - k and mu from 0.1 GHz cannot see a loop through vdd_core below 100 MHz.
     - minor
     - The loop bench opens both feedback ties with Tian's injection, and the wake transient
       settles at every corner. A probe of the vdd_core loop is not built.
     - bench loop and wake
   * - R49
     - The rows do not run on the macro's own extraction, so the straps between the blocks
       and any coupling between rf_in and rf_out are missing from them, and the wire loads
       of the schematic are ideal elements that LVS refuses.
     - serious
     - The wire loads left the schematic: rf_in and rf_out carry theirs in the fixture, and
       the straps are extracted only in the macro. Its bench prints the S21 of the whole
       extracted macro beside the whole-LNA figure. Running every row on the macro is open.
     - bench macro (macro_s21_db); signoff/pending
   * - R50
     - A capacitance-only extraction sees neither wire resistance nor the substrate.
     - minor
     - Sign-off stays capacitance-only, as the plan says. The noise bench is recorded once
       with the core's resistance extracted. Magic models no substrate resistance, so the
       separate sub net shows no effect in simulation.
     - records/noise_rc.txt
   * - R51
     - The block rows lack margin: the rail row's 50 ohm is the plan's own estimate.
     - minor
     - The rail row misses at ss_hot (52.0 ohm, ``signoff run signoff/lna_rail.toml``) and
       stands in signoff/pending. The follower's row is the plan's -9 dB budget.
     - rows rail_code0 and follower_loaded_gain
   * - R52
     - The SBI2 offset gates nothing and electromigration is checked by hand.
     - minor
     - The offset's three sigma is part of the sbi2_swing row. No tool here checks
       electromigration, so the hand check below stands.
     - row sbi2_swing; hand check below
   * - R53
     - The knob's 1 pF couplings put about 8.4 fF of bottom plate each on out and the summing
       node, 41 and 35 fF in the off state, and S21 at tt fell to 2.4 dB.
     - blocker
     - Couplings of 0.25 pF, which left 24.7 and 24.8 fF (doc/failures.rst). The loss that
       remains belongs to the knob's circuit and is open.
     - signoff/lna_gain_switch.toml; rows in signoff/pending
   * - R54
     - The unit finger lowers the core current by about 6% at a fixed code, and a slow die's
       reading fell outside the table's training range.
     - serious
     - The unit finger is 10% wider, and the table was trained again on the drawn core with
       the other blocks as schematics, because a sweep with every block extracted takes
       about three hours (doc/failures.rst).
     - records/calibration.txt
   * - R55
     - Interleaving the three stages pair by pair put 26 fF between in and n1 and 36 fF
       between n1 and sum.
     - serious
     - The core is drawn in columns, one per stage half (doc/failures.rst).
     - signoff/lna_core.toml
   * - R56
     - Input compression was judged only on the drawn blocks; the bare schematics missed,
       -32.91 dBm at tt (signoff run).
     - minor
     - Row ip1db_schematic, on schematics with each block's extracted wire loads (``make
       wire_loads``): -30.05 dBm at worst.
     - signoff/bosinvlna_schematic.toml

Gate resistance of SBI1
-----------------------

A hand figure from the kit's typical interconnect values: gate poly 7.0 ohm/sq, 15 ohm a
gate contact, 9 ohm a cut of Via1 to Via4, 2.2 ohm a TopVia1 cut, 0.088 ohm/sq in Metal2 to
Metal4. Each finger is contacted at one end, so its distributed poly counts a third of its
squares.

.. list-table::
   :header-rows: 1

   * - Element
     - Resistance (ohm)
   * - input capacitor's tab: two TopVia1 cuts, three Via4 cuts
     - 1.1 + 3.0
   * - Metal4 line to the input track, 1 um wide, 23 um
     - 2.1
   * - four Via3 cuts onto the track
     - 2.3
   * - each half: four Via2 cuts, then four Via1 cuts to each gate pad
     - 2.3, then 2.3 to each pad
   * - each half: six NMOS fingers of 1.1 um (14.3 ohm of poly and 15 ohm of contact each)
       and six PMOS fingers of 2.75 um (35.6 and 15 ohm each), each set behind its pad
     - 4.9 and 8.4
   * - each half from the track
     - 6.6
   * - the two halves in parallel, 20 and 1.3 um along the 0.7 um Metal3 track
     - 3.9
   * - from the capacitor's plate to the gates
     - 12

Electromigration of the drawn blocks
------------------------------------

The limits are those of the process specification, section 2.15, for 105 C. The fastest
corner runs at 85 C, so no derating applies. Every path is sized for the current of the
fastest corner at code 0: 2 mA in the core and the rail, 2.5 mA in the header and on vdd and
vdd_sw, 0.5 mA in the follower. Cut counts and widths were read from the GDS that
``make layout`` writes (KLayout's Python module, cuts counted in each array). The knob, the
rf paths and the trim, knob and pd pins carry no DC.

Core, lna_core:

.. list-table::
   :header-rows: 1

   * - Net
     - Element
     - Count or width
     - Limit
     - Capacity
   * - vss
     - pin, Metal2
     - 1.6 um
     - 2 mA/um
     - 3.2 mA
   * - vss
     - Via1 array, pin to rail
     - 8 cuts
     - 0.4 mA a cut
     - 3.2 mA
   * - vss and vdd_core
     - Metal1 rails along the rows
     - 2.0 um
     - 1 mA/um
     - 2.0 mA
   * - vss
     - Via1 to Via4 arrays at the rail's end, to the decap's bottom plate
     - 9 cuts each
     - 0.4 mA a cut
     - 3.6 mA
   * - vss
     - Metal5 strap to the decap
     - 2.0 um
     - 2 mA/um
     - 4.0 mA
   * - vdd_core
     - Via1 to Via3 arrays at the rail's end
     - 15 cuts each
     - 0.4 mA a cut
     - 6.0 mA
   * - vdd_core
     - Metal4 strap to the decap tab
     - 2.0 um
     - 2 mA/um
     - 4.0 mA
   * - vdd_core
     - Via4 array and TopVia1 array at the tab
     - 16 and 4 cuts
     - 0.4 and 1.4 mA a cut
     - 6.4 and 5.6 mA
   * - vdd_core
     - pin, TopMetal1
     - 4.0 um
     - 15 mA/um
     - 60 mA
   * - both
     - source stub of two fingers, Metal1
     - 0.26 um
     - 1 mA/um
     - 0.26 mA

Rail, lna_rail:

.. list-table::
   :header-rows: 1

   * - Net
     - Element
     - Count or width
     - Limit
     - Capacity
   * - ladder
     - switch source and drain contacts, each side
     - 348
     - 0.3 mA
     - 104 mA
   * - ladder
     - switch Via1, each side
     - 132 cuts
     - 0.4 mA a cut
     - 53 mA
   * - ladder
     - switch strip of two fingers (at most 0.17 mA), Metal1
     - 0.26 um
     - 1 mA/um
     - 0.26 mA
   * - ladder
     - switch buses and joins, Metal2
     - 4.5 um
     - 2 mA/um
     - 9 mA
   * - vdd_sw
     - pin, Metal2
     - 4.5 um
     - 2 mA/um
     - 9 mA
   * - ladder
     - resistor heads, contacts and Via1
     - 12 and 10
     - 0.3 and 0.4 mA
     - 3.6 and 4 mA
   * - t1 to t4
     - straps, Metal2 and Metal3, narrowest
     - 2 um
     - 2 mA/um
     - 4 mA
   * - vdd_core
     - pin and drop, Metal2
     - 6 um
     - 2 mA/um
     - 12 mA

Header, lna_header:

.. list-table::
   :header-rows: 1

   * - Net
     - Element
     - Count or width
     - Limit
     - Capacity
   * - vdd
     - bus and pin, Metal2
     - 10.6 um
     - 2 mA/um
     - 21.2 mA
   * - vdd and vdd_sw
     - strip of two fingers (0.25 mA), Metal1 and its Metal2 extension
     - 0.3 and 0.2 um
     - 1 and 2 mA/um
     - 0.3 and 0.4 mA
   * - vdd and vdd_sw
     - strip Via1 and contacts
     - 24 and 29
     - 0.4 and 0.3 mA
     - 9.6 and 8.7 mA
   * - vdd_sw
     - bus, Metal2
     - 2.3 um
     - 2 mA/um
     - 4.6 mA
   * - vdd_sw
     - Via2 to Via4, and TopVia1
     - 88 and 24 cuts
     - 0.4 and 1.4 mA a cut
     - 35.2 and 33.6 mA
   * - vdd_sw
     - strap and pin, TopMetal1
     - 2.5 and 4 um
     - 15 mA/um
     - 37.5 and 60 mA

Follower, lna_follower:

.. list-table::
   :header-rows: 1

   * - Net
     - Element
     - Count or width
     - Limit
     - Capacity
   * - vdd
     - pin, riser and drain bus, Metal2
     - 7.2, 1.0 and 0.6 um
     - 2 mA/um
     - 14.4, 2 and 1.2 mA
   * - vdd and source
     - strip (0.25 mA), Metal1 and Metal2
     - 0.3 and 0.2 um
     - 1 and 2 mA/um
     - 0.3 and 0.4 mA
   * - source
     - source bus and riser to the load, Metal2
     - 0.9 um
     - 2 mA/um
     - 1.8 mA
   * - source and vss
     - load heads, Via1 and contacts
     - 9 and 11
     - 0.4 and 0.3 mA
     - 3.6 and 3.3 mA
   * - vss
     - riser, rail and pin, Metal2
     - 1.1 and 1.5 um
     - 2 mA/um
     - 2.2 and 3 mA

Straps of the macro, bosinvlna:

.. list-table::
   :header-rows: 1

   * - Net
     - Element
     - Count or width
     - Limit
     - Capacity
   * - vdd
     - from the header's pin to the edge, Metal2
     - 10.6 um
     - 2 mA/um
     - 21.2 mA
   * - vdd_sw
     - tab from the header, TopVia1
     - 9 cuts
     - 1.4 mA a cut
     - 12.6 mA
   * - vdd_sw
     - riser to the rail, Metal5
     - 3.0 um
     - 2 mA/um
     - 6.0 mA
   * - vdd_sw
     - stack to the rail's pin, Via2 to Via4
     - 54 cuts each
     - 0.4 mA a cut
     - 21.6 mA
   * - vdd_sw
     - to the follower, TopMetal2 and TopVia2 (0.5 mA)
     - 4 um and 1 cut
     - not read
     - unchecked
   * - vdd_sw
     - stack at the follower, Via2 to Via4 and TopVia1
     - 64 cuts each, and 9 cuts
     - 0.4 and 1.4 mA a cut
     - 25.6 and 12.6 mA
   * - vdd_core
     - stack from the rail to the core, Via2 to Via4
     - 72 cuts each
     - 0.4 mA a cut
     - 28.8 mA
   * - vdd_core
     - same stack, TopVia1
     - 12 cuts
     - 1.4 mA a cut
     - 16.8 mA
   * - vss
     - core tie, Via2 and Via3, and its Metal4 line
     - 6 cuts and 1.6 um
     - 0.4 mA a cut and 2 mA/um
     - 2.4 and 3.2 mA
   * - vss
     - follower tie, Via2 and Via3
     - 36 cuts
     - 0.4 mA a cut
     - 14.4 mA
   * - vss
     - bus along the bottom edge, Metal4
     - 3.0 um
     - 2 mA/um
     - 6.0 mA

The TopVia2 cut that carries the follower's 0.5 mA from TopMetal2 has no limit among the
values read here from the process specification, so that element is not checked. A
schematic operating point at tt splits the core current 39.5, 34.1 and 26.4% between SBI1,
INV and SBI2 (design before the unit finger), so at 2 mA a two-finger source stub carries at
most 0.14 mA.
