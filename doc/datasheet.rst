bosinvlna datasheet
===================

bosinvlna is a 2.4 GHz inductorless LNA for IHP SG13G2 at 1.2 V. Every figure below is from
schematic transistors (tag: schematic) in the ``signoff run`` of signoff/bosinvlna.toml, with
both 50 ohm ports fed through the lumped transformer models and the mixer input as load. No
figure is from an extracted layout or from the model yet, because neither exists.

Conditions
----------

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

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Tag
   * - Gain, S21 at 2.44 GHz
     - 11.9
     - -5.9 (least in band)
     - 17.6 (least in band)
     - dB
     - schematic
   * - Noise figure, most in 2.40 to 2.48 GHz
     - 5.8
     - 12.8
     - 5.2
     - dB
     - schematic
   * - Input match, most S11 in band
     - -25.6
     - -10.5
     - -13.4
     - dB
     - schematic
   * - Input 1 dB compression at 2.44 GHz
     - -31.2
     - -12.0
     - -36.7
     - dBm
     - schematic
   * - Input third-order intercept, tones at 2.435 and 2.445 GHz
     - -21.6
     - not run
     - not run
     - dBm
     - schematic
   * - Supply power, settled
     - 0.77
     - not run
     - not run
     - mW
     - schematic
   * - Wake-up, every stage within 10% of its bias
     - 52
     - 55
     - 44
     - ns
     - schematic
   * - Stability, least k and mu from 0.1 to 20 GHz
     - 39.7, 1.004
     - 304, 1.003
     - 17.2, 1.004
     -
     - schematic

The intercept and the power are specified at typical only, so the sign-off run does not
simulate them at the other corners. The gain at ss_cold and the compression point at ff_hot
miss the specification, and signoff/pending lists them.

Operation
---------

With pd low the PMOS header connects vdd to vdd_sw (10 ohm at tt) and the three inverters
bias themselves at their trip points, near 0.58 V at tt. The follower gate sits at 1.10 V
from its rhigh divider and its source at 0.50 V, so it carries 316 uA. With pd high the IP
draws only the header leakage, which no bench measures yet.
