.. written by make results (scripts/results.py) from the last signoff run of
   signoff/bosinvlna.toml; not edited by hand

Rule and power
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 8 8 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - Status
   * - class
     -
     - 4
     - 0
     - 0
     - 8
     - 2
     -
   * - rail code
     -
     - 11
     - 3
     - 6
     - 9
     - 6
     -
   * - knob
     -
     - 2
     - 0
     - 0
     - 7
     - 3
     -
   * - tester current at code 0 (uA)
     -
     - 929.8
     - 650.1
     - 650.1
     - 1318.5
     - 615.9
     -
   * - tester current at code 16 (uA)
     -
     - 509.9
     - 435.1
     - 435.1
     - 581.6
     - 374.0
     -
   * - power (mW)
     -
     - 0.692
     - 0.430
     - 0.574
     - 1.015
     - 0.645
     -

Gain
----

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 8 8 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - Status
   * - S21 at 2.44 GHz, the main figure (gain_typical, extracted)
     - at least 10 dB
     - 10.33
     -
     -
     -
     -
     - met
   * - S21, least across 2.40 to 2.48 GHz (s21_band, extracted)
     - at least 7 dB
     - 10.01
     - 7.631
     - 8.043
     - 9.135
     - 9.992
     - met
   * - transducer gain of a 2.44 GHz tone in a transient that starts at power-down release (gain_awake, extracted)
     - at least 7 dB
     - 10.12
     - 7.821
     - 8.223
     - 9.191
     - 10.07
     - met
   * - S21 across the band, every mismatch sample at typical (s21_mismatch, extracted)
     - at least 7 dB
     - 9.848 to 10.12
     -
     -
     -
     -
     - met

Noise
-----

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 8 8 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - Status
   * - noise figure from .noise, most across 2.40 to 2.48 GHz (nf_band, extracted)
     - at most 6 dB
     - 4.254
     - 4.533
     - 5.564
     - 2.910
     - 3.464
     - met
   * - noise figure, most across the band, at typical (nf_typical, extracted)
     - at most 4.5 dB
     - 4.254
     -
     -
     -
     -
     - met (stretch)

Input match
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 8 8 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - Status
   * - S11, most across 2.40 to 2.48 GHz (s11_band, extracted)
     - at most -7 dB
     - -12.51
     - -10.04
     - -10.22
     - -22.49
     - -14.74
     - met

Compression
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 8 8 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - Status
   * - input 1 dB compression point at 2.44 GHz (ip1db, extracted)
     - at least -32 dBm
     - -31.06
     - -26.27
     - -28.35
     - -31.22
     - -30.67
     - met
   * - least follower channel current over the cycle at -32 dBm input (follower_headroom, extracted)
     - at least 0 uA
     - 48.26
     - 41.05
     - 54.43
     - 69.24
     - 30.28
     - met
   * - SBI2 output peak swing at -32 dBm input, with three sigma of its mismatch offset added (sbi2_swing, extracted)
     - at most 250 mV
     - 330
     - 293
     - 303
     - 303
     - 320
     - missed at tt, ss_cold, ss_hot, ff_cold, ss_cold_hv (pending)
   * - gain from the SBI1 gate to the SBI2 output at 2.44 GHz, held so that the SBI2 output stays inside its swing at -32 dBm (core_gain_ceiling, extracted)
     - at most 19 dB
     - 15.84
     - 13.40
     - 14.21
     - 15.69
     - 15.28
     - met

Intercept
---------

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 8 8 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - Status
   * - input third-order intercept, tones at 2.435 and 2.445 GHz (iip3, extracted)
     - at least -22 dBm
     - -21.78
     -
     -
     -
     -
     - met (stretch)

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 8 8 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - Status
   * - supply power once settled, taken from a transient (power, extracted)
     - at most 0.8 mW
     - 0.692
     -
     -
     -
     -
     - met

Wake-up
-------

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 8 8 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - Status
   * - time from power-down release until every stage bias stays within 10% of its final value (wake_settle, extracted)
     - at most 500 ns
     - 76.27
     - 70.10
     - 72.33
     - 78.58
     - 77.02
     - met

Power-down
----------

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 8 8 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - Status
   * - supply current with pd high, settled in a transient after pd is raised through the 500 ohm driver (pd_supply, extracted)
     - at most 0.1 uA
     - 0.0068
     - 4.5e-06
     - 0.011
     - 0.0022
     - 1.3e-05
     - met
   * - loss from the input port to the output port at 2.44 GHz with pd high, S21 in dB with its sign reversed (pd_isolation, extracted)
     - at least 30 dB
     - 49.00
     - 53.83
     - 54.56
     - 45.20
     - 47.89
     - met

Stability
---------

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 8 8 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - Status
   * - Rollett k, least from 0.1 to 20 GHz (stability_k, extracted)
     - at least 1
     - 160
     - 291
     - 296
     - 86.06
     - 122
     - met
   * - Edwards-Sinsky mu, least from 0.1 to 20 GHz (stability_mu, extracted)
     - at least 1
     - 1.009
     - 1.007
     - 1.007
     - 1.010
     - 1.010
     - met
   * - least phase margin of the SBI feedback loops (both SBIs) (loop_margin, extracted)
     - at least 45 deg
     - 78.47
     - 71.73
     - 76.77
     - 78.09
     - 74.87
     - met

Model
-----

.. list-table::
   :header-rows: 1
   :widths: 30 12 8 8 8 8 8 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_cold_hv
     - Status
   * - difference between the cascade model noise figure and the transistor noise figure at 2.44 GHz (model_nf, model)
     - at most 0.5 dB
     - 0.011
     - 4.7e-05
     - 0.0018
     - 0.019
     - 0.014
     - met
