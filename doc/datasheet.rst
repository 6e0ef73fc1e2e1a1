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
couple the signal, and an NMOS source follower drives the mixer gate. The core (lna_core) is
drawn and extracted. The IP holds no logic, so it has no logic testbench and no OpenROAD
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
     - 761.7 and 1110.7 (ss, then tt sf fs, then ff)
   * - member, code 0 over code 16 current, in each group
     - 1.502 and 1.577; 1.736; 2.013 and 2.152 (eight classes)
   * - temperature step (C)
     - -30, -10, 13.5, 38.5 and 67.5 (six steps)
   * - supply step (V)
     - 1.155, 1.185, 1.215 and 1.245 (five steps)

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
     - whole LNA in ngspice, lna_core as the netlist extracted from its layout (capacitance
       only), the rail, gain switch, header, follower and networks as schematic because they
       have no layout
   * - model
     - the cascade model of doc/model.rst, from block benches at the same corner
   * - schematic
     - every block as schematic

Unless a table says otherwise, the run is ``signoff run signoff/bosinvlna.toml``, which CI makes
on every landing, with each bench on the code that the rule gives. signoff prints the extracted
rows as "on the schematic", because the blocks other than the core have no layout. A row without
a limit at a corner prints none.

Results
-------

The tables below are written by ``make results`` from that run. The class, the rail code, the
knob setting and the power are those of the sparam and wake benches at each corner. The power row
is judged at tt only, and no row limits the power elsewhere.

.. include:: results.rst

Noise figure follows the IEEE definition with the source at T0 = 290 K, from noiseless port
resistors. At tt SBI1 gives 32% of the output noise, INV 20%, Rf1 12%, SBI2 10% and Rf2 3%
(noise bench, extracted). The low-gain step of the sparam bench is 16.5 dB at tt and 10.7 dB at
ff_cold at the rule's code (``signoff sim``, extracted).

Operation
---------

With pd low the PMOS header connects vdd to vdd_sw. At tt the table's code 18 leaves vdd_core
at 0.999 V and the core draws 297 uA, the same on the schematic and on the extraction (core
bench, ``signoff sim signoff/lna_core.toml core --corner tt`` with and without
``--schematic``). The three inverters bias themselves near half of vdd_core. The follower
carries 195 uA at tt into an output network of about 1 kohm.

Mismatch
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, ten seeds
     - ss_cold, ten seeds
   * - Least S21 in band (dB)
     - 9.89 to 10.13
     - 8.11 to 8.61
   * - SBI2 output offset (mV)
     - -47.7 to 6.5, sigma 18.4
     - -39.5 to 3.7, sigma 15.0
   * - Tester current (uA)
     - 510.0 to 516.4
     - 434.4 to 440.8

Both are tagged extracted. Every seed lands in the bin and on the code of the die without
mismatch. The tt figures are from the ten fixed seeds of the sparam bench (``signoff sim
signoff/bosinvlna.toml sparam --corner tt``, the same seeds as the s21_mismatch row), and the
ss_cold figures from ``make mismatch`` (records/mismatch.txt).

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - bin, code, low gain
     - least S21 (dB)
     - most NF (dB)
     - ip1db (dBm)
     - power (mW)
   * - ss_cold_hv_rbcs_cwcs (ss, 1.26 V, -40 C, bcs, wcs)
     - 1, 19, 0
     - 10.12
     - 4.06
     - -31.80
     - 0.58
   * - ss_hot_hv (ss, 1.26 V, 85 C, bcs, wcs)
     - 1, 10, 0
     - 10.31
     - 5.02
     - -30.51
     - 0.79
   * - ss_cold_rwcs_cbcs (ss, 1.14 V, -40 C, wcs, bcs)
     - 0, 0, 0
     - 9.89
     - 3.94
     - -29.23
     - 0.42
   * - ss_hot_hv_rwcs_cbcs (ss, 1.26 V, 85 C, wcs, bcs)
     - 0, 11, 0
     - 10.33
     - 4.98
     - -31.16
     - 0.66
   * - ff_cold_lv (ff, 1.14 V, -40 C, wcs, bcs)
     - 5, 3, 1
     - 10.17
     - 2.89
     - -30.90
     - 0.86
   * - ff_hot (ff, 1.26 V, 85 C, wcs, bcs)
     - 5, 2, 1
     - 10.24
     - 3.58
     - -31.05
     - 1.66
   * - tt_cold_rwcs_cbcs (tt, 1.2 V, -40 C, wcs, bcs)
     - 2, 0, 1
     - 10.42
     - 2.87
     - -29.91
     - 0.92
   * - tt_cold_rbcs_cwcs (tt, 1.2 V, -40 C, bcs, wcs)
     - 4, 24, 0
     - 9.98
     - 4.02
     - -32.13
     - 0.56
   * - tt_hot_rwcs_cbcs (tt, 1.2 V, 85 C, wcs, bcs)
     - 2, 14, 0
     - 9.99
     - 5.00
     - -31.50
     - 0.64
   * - tt_hot_rbcs_cwcs (tt, 1.2 V, 85 C, bcs, wcs)
     - 4, 13, 0
     - 10.21
     - 4.98
     - -31.18
     - 0.76

All are tagged extracted, from ``make crossings`` (records/crossings.txt), each crossing on the
code that the rule gives there. Every stage settles within 61 ns after the release and the
gain of the wake tone is at least 10.06 dB. ip1db misses at tt_cold_rbcs_cwcs, and the
sbi2_swing budget at every crossing. Both are listed in signoff/pending.

Not measured
------------

The supply current with pd high and the isolation with pd high are not measured yet, nor the
runs at the neighbouring steps of the table, the code step during a tone and the same-sample
search from code 0 and from code 31.

Layout
------

lna_core is drawn by layout/lna_core.tcl from the kit's device generators. It measures
89.5 x 56.2 um (5031 um2), most of it the 55 x 55 um vdd_core decap, with 60.6 fF of wiring
capacitance. DRC is clean in the kit's KLayout deck and LVS matches the schematic
(``signoff run signoff/lna_core.toml``, SIGNOFF PASS). The vdd_core entry is a TopMetal1 tab
over a via stack of 25 cuts a level, sized for 2 mA (doc/design_review.rst).

.. image:: lna_core_layout.png

Plots
-----

.. image:: sparam.png

.. image:: compression.png

.. image:: wake.png

``make plots`` draws them from the last ``signoff run`` (extracted).
