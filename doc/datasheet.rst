bosinvlna datasheet
===================

bosinvlna is a 2.4 GHz inductorless LNA for IHP SG13G2 at 1.2 V. A self-biased inverter
(SBI1) with an rppd feedback resistor drives a Cherry-Hooper pair of an inverter (INV) and a
second self-biased inverter (SBI2) with an rhigh feedback resistor. The three inverters draw
from a core rail (vdd_core) fed through an rsil resistor, so the rail drop sets their
current. A PMOS header gates the supply, cap_cmim capacitors couple the signal, and an NMOS
source follower drives the mixer gate. The core (lna_core) is drawn and extracted.

Every figure below is tagged extracted: it comes from the ``signoff run`` of
signoff/bosinvlna.toml, in which lna_core is the netlist extracted from its drawn layout
(capacitance only) and the header, follower and networks are schematic. Both 50 ohm ports
are fed through the lumped transformer models (Q = 10) and the mixer input is the load. No
figure is from the model, which is not built yet.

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

The supply range is 1.14 to 1.26 V and the temperature range is -40 to 85 C. The crossings of
these ranges are given below.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Status
   * - Gain, S21 at 2.44 GHz
     - at least 10, tt
     - 12.1
     - 5.4
     - 12.4
     - dB
     - met
   * - Gain, least S21 in 2.40 to 2.48 GHz
     - at least 7
     - 11.9
     - 5.1
     - 12.3
     - dB
     - missed at ss_cold
   * - Noise figure, most in band
     - at most 6
     - 4.38
     - 5.88
     - 4.36
     - dB
     - met
   * - Noise figure, stretch
     - at most 4.5, tt
     - 4.38
     - 
     - 
     - dB
     - met
   * - Input match, most S11 in band
     - at most -7
     - -25.2
     - -14.5
     - -14.6
     - dB
     - met
   * - Input 1 dB compression at 2.44 GHz
     - at least -32
     - -31.2
     - -25.7
     - -31.1
     - dBm
     - met
   * - Input third-order intercept, tones at 2.435 and 2.445 GHz (stretch)
     - at least -22, tt
     - -21.2
     - not run
     - not run
     - dBm
     - met
   * - Supply power, settled
     - at most 0.8, tt
     - 0.74
     - 0.34
     - 1.27
     - mW
     - met
   * - Wake-up, every stage within 10% of its bias
     - at most 500
     - 55
     - 60
     - 47
     - ns
     - met
   * - Gain in the wake transient, -50 dBm tone
     - at least 7
     - 12.0
     - 5.2
     - 12.3
     - dB
     - missed at ss_cold
   * - Stability, least k from 0.1 to 20 GHz
     - above 1
     - 243
     - 261
     - 323
     - 
     - met
   * - Stability, least mu from 0.1 to 20 GHz
     - above 1
     - 1.009
     - 1.007
     - 1.010
     - 
     - met
   * - Loop phase margin, both SBI loops
     - at least 45
     - 72.5
     - 72.3
     - 72.2
     - deg
     - met

Power, intercept and the main gain figure are specified at typical only, and the intercept
was not run at the other corners. Power at ss_cold and ff_hot is from the same wake bench.
S21 and the gain in the wake transient miss at ss_cold, and signoff/pending lists them with
the analysis in doc/failures.rst.

The project holds its own budget rows beside the specification's. The first two were set
in the first plan as stand-ins for compression, and the ip1db row that they stand for is met
at every corner.

.. list-table::
   :header-rows: 1

   * - Budget row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Status
   * - Gain from the SBI1 gate to the SBI2 output
     - at most 19
     - 20.1
     - 11.8
     - 21.6
     - dB
     - missed at tt and ff_hot
   * - SBI2 output swing at -32 dBm
     - at most 250
     - 287
     - 144
     - 280
     - mV
     - missed at tt and ff_hot
   * - Least follower current at -32 dBm
     - above 0
     - 23
     - 52
     - 59
     - uA
     - met
   * - Core supply current (lna_core configuration)
     - 280 to 420, tt
     - 415
     - 
     - 
     - uA
     - met

Operation
---------

With pd low the PMOS header connects vdd to vdd_sw (10 ohm at tt). The three inverters bias
themselves at their trip points, 0.53 V at tt, 0.54 V at ss_cold and 0.51 V at ff_hot, each
near half of vdd_core. The follower gate sits at 1.09 V from its rhigh divider and its source
at 0.53 V, so the follower carries 195 uA at tt. The output network presents about 1 kohm to
the follower, so that the swing at the compression point needs little peak current. With pd
high the IP draws only the header leakage, which no bench measures yet.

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

The tt figures are from the ten fixed seeds of the ``signoff run``, with the offset sigma
taken as the sample standard deviation of the ten seeds. The ss_cold figures are from ``make
mismatch`` (records/mismatch.txt), with the sigma that ``signoff sim`` prints, and lna_core
extracted in both.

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

From ``make crossings`` (records/crossings.txt), with lna_core extracted. The misses (S21,
the wake gain and NF at ss_cold_pbcs, and ip1db at ss_cold_hv, ff_hot_pwcs and tt_rwcs_cbcs)
are listed in signoff/pending.

Layout
------

lna_core is drawn by layout/lna_core.tcl from the kit's device generators. It measures
82.8 x 56.2 um (4653 um2), most of it the 55 x 55 um vdd_core decap, with 74.6 fF of wiring
capacitance. DRC is clean in the kit's KLayout deck and LVS matches the schematic
(``signoff run signoff/lna_core.toml``, SIGNOFF PASS).

.. image:: lna_core_layout.png

The plot is drawn by ``make layout_plot`` (scripts/plot_layout.py).
