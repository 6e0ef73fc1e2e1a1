bosinvlna datasheet
===================

bosinvlna is a 2.4 GHz inductorless low-noise amplifier for IHP SG13G2 at 1.2 V. A
self-biased inverter (SBI1) with an rppd feedback resistor drives a Cherry-Hooper pair of an
inverter (INV) and a second self-biased inverter (SBI2) with an rppd feedback resistor. The
three inverters draw from a core rail (vdd_core) fed through lna_rail, a binary rsil ladder
whose code comes from a calibration table, so the rail drop sets their current. The table's
second field is the Cherry-Hooper knob (lna_gain_switch): three binary rppd segments across
Rf2, each switched by its own AC-coupled NMOS, which lower the Cherry-Hooper gain where a
fast die would otherwise starve its rail. A PMOS header gates the supply, cap_cmim capacitors
couple the signal, and an NMOS source follower drives the mixer gate. Every block is drawn and
extracted, and the IP is assembled as one hard macro. The IP holds no logic, so it has no logic testbench and no OpenROAD
flow. pd, trim0 to trim4 and knob0 to knob2 come from the chip's control logic and registers.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rf_in
     - input
     - RF input from the input network, which steps the 50 ohm port up to the SBI1 input
   * - rf_out
     - output
     - mixer gate, AC-coupled; the mixer keeps its own DC bias
   * - pd
     - input
     - power-down, active high
   * - trim0 to trim4
     - input
     - static rail code at vss or vdd; a high pin keeps its rsil segment (10, 20, 40, 80
       and 160 um, 2 um wide) in the rail
   * - knob0 to knob2
     - input
     - static Cherry-Hooper knob at vss or vdd; a high pin switches its rppd segment across
       Rf2 (10, 5 and 2.5 um, 0.5 um wide, so knob1 has twice the conductance of knob0 and
       knob2 four times)
   * - vdd
     - supply
     - 1.14 to 1.26 V
   * - vss
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.20
     - 27
     - typical
     - typical
   * - ss_cold
     - ss
     - 1.14
     - -40
     - bcs
     - wcs
   * - ss_hot
     - ss
     - 1.14
     - 85
     - bcs
     - wcs
   * - ff_cold
     - ff
     - 1.26
     - -40
     - wcs
     - bcs
   * - ss_cold_hv
     - ss
     - 1.26
     - -40
     - wcs
     - bcs

The supply range is 1.14 to 1.26 V and the temperature range is -40 to 85 C. In this kit wcs
resistors are high and bcs low, and wcs capacitors are high. Both 50 ohm ports are fed
through the lumped transformer models (Q = 10), the mixer input is the load, vdd is fed through
2 ohm of grid, and pd and the static pins through 500 ohm.

Calibration
-----------

At production test (27 C, 1.2 V) the tester reads the supply current at code 0 and at code
16, pd low less pd high, and the chip keeps the class that the two readings give. In
operation the chip reads the table by the class, its temperature step and its supply step,
and drives trim0 to trim4 and knob0 to knob2. The code 0 current sorts the die into a group
by its MOS corner, and the ratio of the code 0 to the code 16 current, which follows the rsil
sheet through the ladder, sorts it inside the group. No reading sees the capacitors, the
rppd sheet or the gain, so their spread is carried by every cell.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Edges
   * - group, code 0 current (uA)
     - 843.338 and 1242.7 (groups 0 to 2: ss, then tt sf fs, then ff)
   * - member, code 0 over code 16 current, in each group
     - 1.49745 and 1.57174 in group 0; 1.74784 in group 1; 2.04287 and 2.18606 in group 2
   * - temperature step (C)
     - -30, -10, 13.5, 38.5 and 67.5 (six steps)
   * - supply step (V)
     - 1.155, 1.185, 1.215 and 1.245 (five steps)

These are the edges of the shipped table (bench/calibration.inc, records/calibration.txt). A
reading above an edge takes the next group, member or step. The group counts from 0 at the
lowest current and the member from 0 at the lowest ratio, and the class is 3 x group +
member. Group 1 has one member edge (its second place in cal_ratio_edges holds 1e+09, above
any ratio), so class 5 is never used: eight classes are reached, and the table holds nine
class rows of 30 cells. The cell is (class x 6 + temperature step) x 5 +
supply step, with the steps counted from 0 at the coldest and at the lowest supply, and it
indexes the table's lists of codes and knob settings (cal_codes and cal_knobs). trim0 and
knob0 are the least significant bits of the code and of the knob setting (bench/trim.inc).

The errors that the table assumes are listed below. Each cell must hold over its step widened
on each side by the sensor or monitor error and the hysteresis, and each class holds every
die whose readings reach it within the tester error.

.. list-table::
   :header-rows: 1

   * - Error
     - Value
   * - tester, each current reading
     - 1% (applied in every deck, code 0 reading high and code 16 reading low)
   * - temperature sensor
     - 2 C
   * - temperature hysteresis
     - 2 C
   * - supply monitor
     - 5 mV
   * - supply hysteresis
     - 5 mV

``make calibration`` writes the table (bench/calibration.inc) and records/calibration.txt. It
sweeps the 45 dies of the kit's corner space over the 32 codes and 8 knob settings at every
edge of every widened step, the range ends and the nominal point (extracted core), and for
each cell takes the settings that hold every member at every point with these margins:

.. list-table::
   :header-rows: 1

   * - Row
     - Held in the table at
   * - s21_band
     - at least 7.5 dB (three sigma of the mismatch spread of S21 above the row)
   * - s11_band
     - at most -8 dB
   * - nf_band
     - at most 5.7 dB
   * - ip1db
     - a tone at -31.5 dBm loses less than 1 dB against one at -50 dBm
   * - gain_typical and power
     - the tt die at 27 C and 1.2 V keeps at least 10.25 dB at 2.44 GHz and 0.76 mW

Compression is judged directly. A fit of the tone's loss (0.379 f^2 + 1.332 code / 31 dB, f
the follower's ac current over its bias) orders the settings to try, and bench/tone.sp runs
the cheapest of them at the two members of the cell nearest compression; a setting whose tone
loses 1 dB or more gives way to the next. Among the settings that hold, the least supply
current wins.

Tags and runs
-------------

Every figure carries one of these tags.

.. list-table::
   :header-rows: 1

   * - Tag
     - Meaning
   * - extracted
     - whole LNA in ngspice, every drawn block (lna_core, lna_rail, lna_header,
       lna_follower, lna_gain_switch) as the netlist extracted from its layout (capacitance
       only), joined by the bosinvlna schematic, with the transformer models and the mixer
       load as schematics
   * - extracted core
     - as extracted, but lna_core alone drawn and the other blocks as schematic; the
       calibration table and the records made before the macro carry this tag
   * - model
     - the cascade model of doc/model.rst, from block benches at the same corner
   * - schematic
     - every block as its schematic, with the wire and plate capacitance of its own
       extraction and the macro's straps (``make wire_loads``), the transformer models and
       the mixer load as above

Unless a table says otherwise, the run is ``signoff run signoff/bosinvlna.toml``, which CI makes
on every landing, with each bench on the code that the rule gives. signoff prints the extracted
rows as "on the schematic", because the transformer models have no layout. A row without a
limit at a corner prints none.

Results
-------

The tables below are written by ``make results`` from that run. The class, the rail code, the
knob setting and the power are those of the sparam and wake benches at each corner. The power row
is judged at tt only, and no row limits the power elsewhere.

.. include:: results.rst

Input compression on schematic transistors is judged in signoff/bosinvlna_schematic.toml (row
ip1db_schematic, at least -32 dBm, ``signoff run`` of that configuration, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
   * - ip1db (dBm)
     - -27.21
     - -15.45
     - -21.46
     - -30.05
     - -26.88
   * - gain at -60 dBm (dB)
     - 5.11
     - -1.30
     - 2.29
     - 7.05
     - 5.63

On these schematics S21 is about 2 dB below the extracted figure at the same code and knob:
5.18 dB at tt (sparam bench, ``signoff sim`` of this configuration with that bench added,
schematic) against 7.05 dB (signoff run, extracted). The drawn single fingers carry more gate capacitance in the
kit's model than the schematic's multi-finger transistors, and the straps cost 0.52 dB
(doc/failures.rst).

Noise figure follows the IEEE definition with the source at T0 = 290 K, from noiseless port
resistors. At tt SBI1 gives 31% of the output noise, INV 18%, SBI2 11%, Rf1 10% and Rf2 2%
(noise bench, signoff run, extracted). At tt the knob settings 0 to 7 give S21 at 2.44 GHz
of 8.18, 7.05, 5.97, 4.48, 3.14, 1.47, 0.22 and -1.44 dB at the rule's code 9 (sparam bench,
signoff run, extracted), so a step is 1.08 to 1.67 dB there and the whole knob 9.62 dB.

Operation
---------

With pd low the PMOS header connects vdd to vdd_sw. At tt the rule reads 931.9 uA at code 0
and 507.6 uA at code 16 (with the tester error), takes class 4 and sets code 9 and knob 1,
and the LNA draws 0.728 mW (wake bench, signoff run). The three inverters bias themselves near
half of vdd_core, and the follower carries about 195 uA at tt into an output network of about
1 kohm.

Power-down
----------

With pd high the header is off and the IP draws only leakage. The powerdown bench starts the
LNA awake on the rule's code and knob, raises pd at 100 ns through the 500 ohm driver with a
200 ps edge, and takes the supply current over the last 10 us of an 80 us transient, once
vdd_sw has discharged. The bench fails unless that figure agrees within 2% with the 10 us
before it and within 5% with an operating point taken with pd held high. The isolation is
S21 at 2.44 GHz with pd held high, with its sign reversed. Both are rows of the design's own
(pd_supply, at most 0.1 uA, and pd_isolation, at least 30 dB) in Results above. At the five
corners the most current with pd high is 10.5 nA (ss_hot), against 383 to 729 uA awake in the
same bench, and the isolation is at least 45.4 dB (ff_cold), against an awake S21 at
2.44 GHz of 1.63 to 8.09 dB (powerdown bench, signoff run, extracted). The five corners do
not bound this row: fast transistors at 85 C with wcs resistors and bcs capacitors, inside
the stated ranges, draw more than the 0.1 uA of pd_supply with pd high, from the leakage of
the header and of the blocks that it feeds, so pd_supply fails there (signoff/pending). No
configuration of the project runs that corner. At the cold corners vdd_sw takes tens of
microseconds to discharge, because only the leakage of the stages pulls it down.

Mismatch
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, ten seeds
     - ss_cold, ten seeds
   * - Least S21 in band (dB)
     - 6.43 to 6.78
     - 0.88 to 1.56
   * - SBI2 output offset (mV)
     - -31.0 to 59.8, sigma 37.8
     - -22.1 to 38.8, sigma 24.9
   * - Tester current at code 0 (uA)
     - 927.8 to 943.7
     - 636.0 to 648.8
   * - Tester current at code 16 (uA)
     - 505.7 to 512.0
     - 427.1 to 433.5

Both columns are from ``make mismatch`` (records/mismatch.txt, the sparam bench on the ten
fixed seeds, every block extracted); the tt figures of S21 are those of the s21_mismatch row in
the signoff run. The least S21 misses the 7 dB of s21_mismatch at every seed at tt. At tt
every seed takes class 4, code 9 and knob 1, as the die without mismatch does. At ss_cold
every seed takes code 0 and knob 0, but the class ranges over 0 and 1, where the die without
mismatch takes class 0. The sbi2_swing budget (measure/compression.py) carries three times
33.0 mV, the sigma at tt of the design before the macro, and not the present 37.8 mV, so its
figures are 14.4 mV below a budget on the present sigma.

Knob
----

The off switches of the knob conduct once their coupled channel nodes swing below vss by about
a threshold. The input levels (available, dBm) at which the first off switch of a setting
starts to conduct (replica channel current over 1 uA) are below, from ``make knob``
(records/knob.txt, extracted core). The record is of the design before the macro (1 pF
couplings, lna_core extracted, the other blocks schematic), each corner on the code of the
former table, and was not run again on the drawn knob. The star marks the former table's
setting at each corner. The present rule takes code 9 and knob 1 at tt, 0 and 0 at ss_cold, 1
and 0 at ss_hot, 12 and 5 at ff_cold, and 6 and 2 at ss_cold_hv (signoff run), and no record
gives where the present knob's off switches conduct. Setting 7 has no off switch.

.. list-table::
   :header-rows: 1

   * - Setting
     - tt (code 11)
     - ss_cold (code 3)
     - ss_hot (code 6)
     - ff_cold (code 9)
     - ss_cold_hv (code 6)
   * - 0
     - -32.6
     - -25.3 *
     - -27.2 *
     - -40.1
     - -32.1
   * - 1
     - -30.3
     - -22.5
     - -24.3
     - -38.4
     - -29.7
   * - 2
     - -28.0 *
     - -19.6
     - -21.4
     - -36.6
     - -27.3
   * - 3
     - -24.0
     - -17.2
     - -19.4
     - -34.1
     - -23.4 *
   * - 4
     - -19.0
     - -6.9
     - -15.4
     - -30.7
     - -17.4
   * - 5
     - -18.1
     - -3.2
     - -13.6
     - -27.2
     - -16.3
   * - 6
     - -14.0
     - above 0
     - above 0
     - -22.5
     - -0.7

At ff_cold the former table took setting 7 (every segment in). At the former table's
settings no off switch conducted below -28.0 dBm, while settings 0 to 3 at ff_cold and 0 at tt
and ss_cold_hv conducted at or below -32 dBm.

Power over the corner space
---------------------------

No row limits the power outside tt, so the table takes the least supply current among the
settings that hold the rows. At the five corners the power is 0.436 to 0.918 mW (signoff run,
first table above). The largest supply power over the 45 corner dies at the table's step
edges, 1.389 mW (sf transistors, bcs resistors, typical capacitors, 71.5 C, 1.225 V, code 0
and knob 6, ``make crossings``), and over the 30 statistical dies, 1.435 mW (seed 13, 53 C,
1.2 V, ``make statistics``), are records of the design before the macro and the former table,
not run again on the present design.

Records outside CI
------------------

``make crossings`` runs the rule on the 45 corner dies at every step edge passed by the
sensor or monitor error and the hysteresis, with the reading on the far side of the edge, and
at the range ends (5400 points, records/crossings.txt). The record is of the design before
the macro and the former table, and was not run again. On that design no point missed S21,
S11 or NF (least S21 7.50 dB, most S11 -9.51 dB, most NF 5.63 dB), and at the 10 members that
lost most in the former table's tone checks the compression bench gave ip1db of -32.62 to
-31.90 dBm, 7 of them missing. The present design misses S21 at four of the five corners and
NF at ss_hot (signoff run), so the record does not describe it: with S21 up to 5.9 dB short at
those corners it is expected to miss S21 at most crossing points, and NF on slow dies when
hot.

``make statistics`` draws 30 dies from the kit's statistical sections with their mismatch
(seeds 1 to 30), calibrates each by the rule and runs it at the middle of every step and at
the range ends (records/statistics.txt). The record is of the design before the macro and the
former table, and was not run again. On that design S21 missed at 2 of the 1680 points, both
on seed 11 at 1.14 V (6.78 dB at -40 C and 6.83 dB at -35 C), and no point missed S11 (most
-11.30 dB) or NF (most 5.16 dB); the tester readings spanned 658.8 to 1255.5 uA at code 0 and
the former table's rule took classes 2, 4 and 7. The present design, which misses S21 at four
of the five corners and NF at ss_hot (signoff run), was not run on these dies. The record does
not judge compression.

``make codestep`` holds the rail code at 15 (01111) under a -40 dBm tone at 2.44 GHz on the
rule's knob and steps it to 16 (10000) through the 500 ohm pin drivers with 200 ps edges,
once with the lower four bits 0.5 ns ahead of the top bit (passing code 0) and once behind
(passing code 31), at the five corners (records/codestep.txt, the design before the macro, not
run again). There the step lowered the gain by 0.44 to 0.53 dB and vdd_core by 3.4 to 6.4 mV,
and the gain settled within 0.1 dB in 3.2 to 9.6 ns, while vdd_core moved by up to 150 mV
(ff_cold, through code 0) and the output port rang by up to 35 mV with no tone. The chip
therefore changes the code only while the receiver is idle.

``make same_sample`` runs the sparam bench on mismatch seeds 1 and 2 at tt and at ss_cold,
each once with the rail register powering up at code 0 and once at code 31
(records/same_sample.txt, the design before the macro, not run again). All 23 printed figures
agreed to the digit for every seed, while 19 of them differed from the run without mismatch
(for example the SBI2 offset at tt was 9.13 and -88.68 mV on the two seeds against
-28.65 mV), so a mismatch sample stays one die through the rule.

Not measured
------------

records/corner_crossings.txt (each block's shortest bench at ten crossings of the ranges)
and records/sbichar.txt are from the design before the knob and were not run again.
records/crossings.txt, records/statistics.txt, records/knob.txt, records/same_sample.txt,
records/codestep.txt and records/model.txt are from the design before the whole IP was drawn
(lna_core extracted with its former fingers, the other blocks schematic, the former table)
and were not run again; each takes hours of ngspice with every block extracted. Their
figures in this datasheet carry the tag "extracted core".

Layout
------

bosinvlna is drawn as one hard macro of 272.9 by 180.8 um (49340 um2), from
layout/bosinvlna.tcl, which places the drawn blocks and draws the straps between them. Each
block is one Magic script from the kit's device generators, drawn device for device as its
schematic. Each block and the macro pass DRC in the kit's KLayout deck and match their
schematics in LVS, each in its own configuration of kind analog with one row (CI run).

.. list-table::
   :header-rows: 1

   * - Block
     - Script
     - Size (um)
     - Configuration and row
   * - lna_core
     - layout/lna_core.tcl
     - 102.8 x 61.8
     - signoff/lna_core.toml, core supply current at tt
   * - lna_rail
     - layout/lna_rail.tcl
     - 164.9 x 21.1
     - signoff/lna_rail.toml, resistance at code 0 (code 31 printed)
   * - lna_header
     - layout/lna_header.tcl
     - 98.0 x 43.2
     - signoff/lna_header.toml, on-resistance with pd low
   * - lna_follower
     - layout/lna_follower.tcl
     - 73.5 x 33.5
     - signoff/lna_follower.toml, loaded gain into the mixer gate
   * - lna_gain_switch
     - layout/lna_gain_switch.tcl
     - 53.8 x 40.2
     - signoff/lna_gain_switch.toml, resistance of the full knob
   * - bosinvlna
     - layout/bosinvlna.tcl
     - 272.9 x 180.8
     - signoff/bosinvlna_macro.toml, supply current at tt on the rule's code

The core holds SBI1, INV and SBI2 in one NMOS and one PMOS row of unit fingers (1.1 and
2.75 um at L = 0.18 um), SBI1 and SBI2 split either side of INV so that the three share one
centroid, with a two-finger dummy at each end of both rows. The n-well reaches 2.9 um past
every PMOS and carries an n+ ring on vdd_core. A p+ ring surrounds the rows and another the
core, both on the core's substrate net sub, which the macro joins to vss at one point. The
input capacitor sits in the core with its bottom plate on rf, and Cc and Cout in the follower
with their bottom plates on the SBI2 side and on the follower source. The knob's couplings are
13 by 13 um. The rail draws each rsil segment as one straight piece. Supply paths are sized
for the fastest corner at code 0 (doc/design_review.rst, "Electromigration of the drawn
blocks").

Every whole-LNA bench simulates the capacitance-only extraction of each drawn block. The
straps between the blocks are drawn only in the macro, so those benches do not see them; the
macro's own bench runs the whole extracted macro and prints its S21 beside theirs. The input
and output transformers and the mixer load stay models outside the macro. A p+ ring on vss
surrounds the macro.

Pins of the macro, each a drawn shape on the edge:

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Position (um)
   * - rf_in
     - TopMetal1
     - left
     - y 100.4 to 103.4
   * - rf_out
     - TopMetal1
     - right
     - y 59.4 to 62.4
   * - vdd
     - Metal2
     - top
     - x 257.6 to 268.2
   * - pd
     - Metal2
     - top
     - x 268.8 to 269.3
   * - trim0 to trim4
     - Metal2
     - top
     - x 159.6, 145.1, 130.6, 116.1 and 101.6, each 0.6 wide
   * - knob0 to knob2
     - Metal2
     - bottom
     - x 46.4, 47.4 and 48.4, each 0.5 wide
   * - vss
     - Metal4
     - bottom
     - x 134.9 to 137.9

.. image:: bosinvlna_layout.png

.. image:: lna_core_layout.png

``make layout_plot`` draws both images from the GDS that ``make layout`` writes.

Plots
-----

.. image:: sparam.png

.. image:: compression.png

.. image:: wake.png

``make plots`` draws them from the last ``signoff run`` (extracted).
