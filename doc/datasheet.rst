bosinvlna datasheet
===================

bosinvlna is a 2.4 GHz inductorless low-noise amplifier for IHP SG13G2 at 1.2 V. A
self-biased inverter (SBI1) with an rppd feedback resistor drives a Cherry-Hooper pair of an
inverter (INV) and a second self-biased inverter (SBI2) with an rhigh feedback resistor. The
three inverters draw from a core rail (vdd_core) fed through an rsil resistor, so the rail
drop sets their current. A PMOS header gates the supply, cap_cmim capacitors couple the
signal, and an NMOS source follower drives the mixer gate. The core (lna_core) is drawn and
extracted. The IP holds no logic, so it has no logic testbench and no OpenROAD flow. pd comes
from the chip's control logic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rf_in
     - input
     - RF input from the input network, which steps the 50 ohm port up to about 1.4 kohm
   * - rf_out
     - output
     - mixer gate, AC-coupled; the mixer keeps its own DC bias
   * - pd
     - input
     - power-down, active high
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
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.14
     - -40
     - wcs
   * - ff_hot
     - ff
     - 1.26
     - 85
     - bcs

The supply range is 1.14 to 1.26 V and the temperature range is -40 to 85 C. Both 50 ohm
ports are fed through the lumped transformer models (Q = 10), the mixer input is the load, vdd
is fed through 2 ohm of grid and pd through 500 ohm.

Tags and runs
-------------

Every figure carries one of these tags.

.. list-table::
   :header-rows: 1

   * - Tag
     - Meaning
   * - extracted
     - whole LNA in ngspice, lna_core as the netlist extracted from its layout (capacitance
       only), the header, follower and networks as schematic because they have no layout
   * - model
     - the cascade model of doc/model.rst, from block benches at the same corner
   * - schematic
     - whole LNA with every block as schematic; no figure of this datasheet

The runs are ``signoff run signoff/bosinvlna.toml``, which CI makes on every landing, and
``make model_records`` (records/model.txt). signoff prints the extracted rows as "on the
schematic", because the blocks other than the core have no layout. The margin is the distance
to the limit, positive where the limit is met. A row without a limit at a corner prints none.

Gain
----

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 13 9 10 15

   * - Figure
     - Corner
     - Value
     - Limit
     - Margin
     - Tag
     - Run
   * - S21 at 2.44 GHz (gain_typical)
     - tt
     - 12.10
     - at least 10
     - +2.10
     - extracted
     - signoff run
   * -
     - ss_cold
     - 5.42
     - none
     -
     - extracted
     - signoff run
   * -
     - ff_hot
     - 12.41
     - none
     -
     - extracted
     - signoff run
   * - Least S21, 2.40 to 2.48 GHz (s21_band)
     - tt
     - 11.90
     - at least 7
     - +4.90
     - extracted
     - signoff run
   * -
     - ss_cold
     - 5.09
     - at least 7
     - -1.91
     - extracted
     - signoff run
   * -
     - ff_hot
     - 12.26
     - at least 7
     - +5.26
     - extracted
     - signoff run
   * - S21 of a -50 dBm tone after wake-up (gain_awake)
     - tt
     - 11.95
     - at least 7
     - +4.95
     - extracted
     - signoff run
   * -
     - ss_cold
     - 5.22
     - at least 7
     - -1.78
     - extracted
     - signoff run
   * -
     - ff_hot
     - 12.29
     - at least 7
     - +5.29
     - extracted
     - signoff run
   * - S21 at 2.44 GHz
     - tt
     - 11.50
     - none
     -
     - model
     - signoff run
   * -
     - ss_cold
     - 4.75
     - none
     -
     - model
     - signoff run
   * -
     - ff_hot
     - 12.01
     - none
     -
     - model
     - signoff run

S21 misses s21_band and gain_awake at ss_cold, and signoff/pending lists both. The cause is in
doc/failures.rst. The model reads 0.4 to 0.7 dB below the transistors.

.. image:: sparam.png

Noise figure
------------

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 13 9 10 15

   * - Figure
     - Corner
     - Value
     - Limit
     - Margin
     - Tag
     - Run
   * - Most NF, 2.40 to 2.48 GHz (nf_band)
     - tt
     - 4.38
     - at most 6
     - +1.62
     - extracted
     - signoff run
   * -
     - ss_cold
     - 5.88
     - at most 6
     - +0.12
     - extracted
     - signoff run
   * -
     - ff_hot
     - 4.36
     - at most 6
     - +1.64
     - extracted
     - signoff run
   * - Most NF, stretch (nf_typical)
     - tt
     - 4.38
     - at most 4.5
     - +0.12
     - extracted
     - signoff run
   * - NF at 2.44 GHz
     - tt
     - 4.35
     - none
     -
     - extracted
     - signoff run
   * -
     - ss_cold
     - 5.78
     - none
     -
     - extracted
     - signoff run
   * -
     - ff_hot
     - 4.35
     - none
     -
     - extracted
     - signoff run
   * - NF at 2.44 GHz, cascade
     - tt
     - 4.47
     - none
     -
     - model
     - signoff run
   * -
     - ss_cold
     - 6.00
     - none
     -
     - model
     - signoff run
   * -
     - ff_hot
     - 4.44
     - none
     -
     - model
     - signoff run
   * - Cascade against transistors (model_nf)
     - tt
     - 0.12
     - at most 0.5
     - +0.38
     - model
     - signoff run
   * -
     - ss_cold
     - 0.22
     - at most 0.5
     - +0.28
     - model
     - signoff run
   * -
     - ff_hot
     - 0.09
     - at most 0.5
     - +0.41
     - model
     - signoff run

Noise figure follows the IEEE definition with the source at T0 = 290 K, from noiseless port
resistors. In the noise bench SBI1 and Rf1 give 47% of the noise power at tt (0.28 and 0.19),
INV 18% and Rf2 and SBI2 6% each.

The noise figure against frequency is the third panel of the plot under Gain.

Input match
-----------

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 13 9 10 15

   * - Figure
     - Corner
     - Value
     - Limit
     - Margin
     - Tag
     - Run
   * - Most S11, 2.40 to 2.48 GHz (s11_band)
     - tt
     - -25.2
     - at most -7
     - +18.2
     - extracted
     - signoff run
   * -
     - ss_cold
     - -14.5
     - at most -7
     - +7.5
     - extracted
     - signoff run
   * -
     - ff_hot
     - -14.6
     - at most -7
     - +7.6
     - extracted
     - signoff run

Compression
-----------

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 13 9 10 15

   * - Figure
     - Corner
     - Value
     - Limit
     - Margin
     - Tag
     - Run
   * - Input 1 dB compression at 2.44 GHz (ip1db)
     - tt
     - -31.2
     - at least -32
     - +0.8
     - extracted
     - signoff run
   * -
     - ss_cold
     - -25.7
     - at least -32
     - +6.3
     - extracted
     - signoff run
   * -
     - ff_hot
     - -31.1
     - at least -32
     - +0.9
     - extracted
     - signoff run
   * - Input 1 dB compression at 2.44 GHz
     - tt
     - -30.6
     - none
     -
     - model
     - make model_records
   * -
     - ss_cold
     - -24.0
     - none
     -
     - model
     - make model_records
   * -
     - ff_hot
     - -30.9
     - none
     -
     - model
     - make model_records

The model drives each compressing block with a stepped tone at the output impedance of the
block before it, loaded by the blocks after it, and adds each block's compression at the power
that reaches it. At -32 dBm the SBI2 output swings 287, 144 and 280 mV, over the 250 mV budget
row at tt and ff_hot (listed in signoff/pending), while the follower keeps at least 23 uA over
the cycle.

.. image:: compression.png

Intercept
---------

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 13 9 10 15

   * - Figure
     - Corner
     - Value
     - Limit
     - Margin
     - Tag
     - Run
   * - Input intercept, tones at 2.435 and 2.445 GHz (iip3, stretch)
     - tt
     - -21.2
     - at least -22
     - +0.8
     - extracted
     - signoff run
   * - Input intercept at 2.44 GHz, from compression
     - tt
     - -20.8
     - none
     -
     - model
     - make model_records
   * -
     - ss_cold
     - -14.7
     - none
     -
     - model
     - make model_records
   * -
     - ff_hot
     - -21.2
     - none
     -
     - model
     - make model_records

The two-tone bench runs at tt only, as its stretch row asks. The model's intercept is fitted to
the compression of each block (an amplitude gain of 1 - P / IIP3) and added over the blocks.

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 13 9 10 15

   * - Figure
     - Corner
     - Value
     - Limit
     - Margin
     - Tag
     - Run
   * - Supply power, settled (power)
     - tt
     - 0.74
     - at most 0.8
     - +0.06
     - extracted
     - signoff run
   * -
     - ss_cold
     - 0.34
     - none
     -
     - extracted
     - signoff run
   * -
     - ff_hot
     - 1.27
     - none
     -
     - extracted
     - signoff run

The power is the mean supply power of the wake bench between the settling of the last stage and
the start of its tone. With pd high the IP draws only
the header leakage, which no bench measures.

Wake-up time
------------

.. list-table::
   :header-rows: 1
   :widths: 34 10 9 13 9 10 15

   * - Figure
     - Corner
     - Value
     - Limit
     - Margin
     - Tag
     - Run
   * - Last stage bias within 10% of its final value (wake_settle)
     - tt
     - 56
     - at most 500
     - +444
     - extracted
     - signoff run
   * -
     - ss_cold
     - 60
     - at most 500
     - +440
     - extracted
     - signoff run
   * -
     - ff_hot
     - 47
     - at most 500
     - +453
     - extracted
     - signoff run

pd is released at 50 ns through 500 ohm with a 200 ps edge. Every stage bias (SBI1 input and
output, INV output, SBI2 output, follower gate and source, vdd_sw and the mixer gate) is
followed to within 10% of its final value, and the mixer gate is the last at every corner.

.. image:: wake.png

Stability
---------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Tag
     - Run
   * - Least k, 0.1 to 20 GHz (stability_k)
     - above 1
     - 243
     - 261
     - 323
     - extracted
     - signoff run
   * - Least mu, 0.1 to 20 GHz (stability_mu)
     - above 1
     - 1.009
     - 1.007
     - 1.010
     - extracted
     - signoff run
   * - Least loop phase margin, both SBIs (loop_margin, degrees)
     - at least 45
     - 72.5
     - 72.3
     - 72.2
     - extracted
     - signoff run

Budget rows
-----------

The project holds its own budget rows beside the specification's. The first two were set in
the first plan as stand-ins for compression, and the ip1db row that they stand for is met at
every corner.

.. list-table::
   :header-rows: 1

   * - Budget row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Status
   * - Gain from the SBI1 gate to the SBI2 output (core_gain_ceiling)
     - at most 19
     - 20.1
     - 11.8
     - 21.6
     - dB
     - missed at tt and ff_hot
   * - SBI2 output swing at -32 dBm (sbi2_swing)
     - at most 250
     - 287
     - 144
     - 280
     - mV
     - missed at tt and ff_hot
   * - Least follower current at -32 dBm (follower_headroom)
     - above 0
     - 23
     - 52
     - 59
     - uA
     - met
   * - Core supply current (core_current, lna_core configuration)
     - 280 to 420, tt
     - 415
     -
     -
     - uA
     - met

All are tagged extracted, from ``signoff run signoff/bosinvlna.toml`` and, for the core
current, ``signoff run signoff/lna_core.toml``.

Operation
---------

With pd low the PMOS header connects vdd to vdd_sw (10 ohm at tt). The three inverters bias
themselves at their trip points, 0.53 V at tt, 0.54 V at ss_cold and 0.51 V at ff_hot, each
near half of vdd_core. The follower gate sits at 1.09 V from its rhigh divider and its source
at 0.53 V, so the follower carries 195 uA at tt. The output network presents about 1 kohm to
the follower, so that the swing at the compression point needs little peak current.

These bias figures are tagged extracted. The voltages are the operating points of the wake
bench, the follower current is follower_dc_ua of the compression bench, and the header
resistance is the drop from the supply to vdd_sw, less that of the 2 ohm grid, over the supply
current of the wake bench, all from ``signoff run signoff/bosinvlna.toml``.

Mismatch
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, ten seeds
     - ss_cold, ten seeds
   * - Least S21 in band (dB)
     - 11.8 to 12.7
     - 4.9 to 5.5
   * - SBI2 output offset (mV)
     - -24.7 to 7.8, sigma 10.9
     - -19.9 to 6.5, sigma 8.8

Both are tagged extracted. The tt figures are from the ten fixed seeds of ``signoff run
signoff/bosinvlna.toml`` (row s21_mismatch, at least 7 dB, met), with the offset sigma taken as
the sample standard deviation of the ten seeds. The ss_cold figures are from ``make mismatch``
(records/mismatch.txt), with the sigma that ``signoff sim`` prints.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - least S21 (dB)
     - most NF (dB)
     - ip1db (dBm)
     - power (mW)
     - wake (ns)
   * - ss_cold_hv (ss, 1.26 V, -40 C, wcs)
     - 13.1
     - 3.86
     - -32.7
     - 0.59
     - 69
   * - ff_hot_lv (ff, 1.14 V, 85 C, bcs)
     - 9.3
     - 4.93
     - -29.7
     - 0.89
     - 43
   * - ss_cold_pbcs (ss, 1.14 V, -40 C, passives bcs)
     - 2.6
     - 6.54
     - -21.3
     - 0.38
     - 38
   * - ff_hot_pwcs (ff, 1.26 V, 85 C, passives wcs)
     - 15.2
     - 4.24
     - -34.4
     - 1.11
     - 74
   * - tt_rwcs_cbcs (tt, res wcs, cap bcs)
     - 13.1
     - 4.26
     - -32.7
     - 0.70
     - 57
   * - tt_rbcs_cwcs (tt, res bcs, cap wcs)
     - 9.9
     - 4.60
     - -29.1
     - 0.78
     - 53

All are tagged extracted, from ``make crossings`` (records/crossings.txt). The misses (S21,
the wake gain and NF at ss_cold_pbcs, and ip1db at ss_cold_hv, ff_hot_pwcs and tt_rwcs_cbcs)
are listed in signoff/pending.

Layout
------

lna_core is drawn by layout/lna_core.tcl from the kit's device generators. It measures
82.8 x 56.2 um (4653 um2), most of it the 55 x 55 um vdd_core decap, with 74.6 fF of wiring
capacitance. DRC is clean in the kit's KLayout deck and LVS matches the schematic
(``signoff run signoff/lna_core.toml``, SIGNOFF PASS).

.. image:: lna_core_layout.png

Plots
-----

The plots of S21, S11 and NF (doc/sparam.png), of compression (doc/compression.png) and of
wake-up (doc/wake.png) are tagged extracted. They were drawn by ``make plots
PLOT_RUNS=build/plot_runs`` from the runs of ``make plot_runs``, which runs the stability,
noise, compression and wake benches with ``signoff sim`` at the three corners and gave the same
figures as the ``signoff run``. ``make plots`` alone draws them from the last ``signoff run``.
The layout plot is drawn by ``make layout_plot`` (scripts/plot_layout.py).
