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
     - 9
     - 0
     - 1
     - 12
     - 6
     -
   * - knob
     -
     - 1
     - 0
     - 0
     - 5
     - 2
     -
   * - tester current at code 0 (uA)
     -
     - 931.9
     - 639.4
     - 639.4
     - 1343.4
     - 605.2
     -
   * - tester current at code 16 (uA)
     -
     - 507.6
     - 429.1
     - 429.1
     - 583.1
     - 368.7
     -
   * - power (mW)
     -
     - 0.728
     - 0.436
     - 0.665
     - 0.918
     - 0.630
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
     - 7.048
     -
     -
     -
     -
     - missed at tt (pending)
   * - S21, least across 2.40 to 2.48 GHz (s21_band, extracted)
     - at least 7 dB
     - 6.561
     - 1.101
     - 4.517
     - 7.726
     - 6.094
     - missed at tt, ss_cold, ss_hot, ss_cold_hv (pending)
   * - transducer gain of a 2.44 GHz tone in a transient that starts at power-down release (gain_awake, extracted)
     - at least 7 dB
     - 6.769
     - 1.344
     - 4.747
     - 7.862
     - 6.287
     - missed at tt, ss_cold, ss_hot, ss_cold_hv (pending)
   * - S21 across the band, every mismatch sample at typical (s21_mismatch, extracted)
     - at least 7 dB
     - 6.434 to 6.779
     -
     -
     -
     -
     - missed at tt samples (pending)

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
     - 4.793
     - 5.841
     - 6.005
     - 3.447
     - 4.164
     - missed at ss_hot (pending)
   * - noise figure, most across the band, at typical (nf_typical, extracted)
     - at most 4.5 dB
     - 4.793
     -
     -
     -
     -
     - missed at tt (stretch)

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
     - -10.65
     - -8.993
     - -9.504
     - -13.19
     - -12.18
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
     - -28.61
     - -18.24
     - -23.94
     - -30.92
     - -27.79
     - met
   * - least follower channel current over the cycle at -32 dBm input (follower_headroom, extracted)
     - at least 0 uA
     - 80.77
     - 97.44
     - 85.59
     - 81.08
     - 67.82
     - met
   * - SBI2 output peak swing at -32 dBm input, with three sigma of its mismatch offset added (sbi2_swing, extracted)
     - at most 250 mV
     - 262
     - 193
     - 241
     - 267
     - 247
     - missed at tt, ff_cold (pending)
   * - gain from the SBI1 gate to the SBI2 output at 2.44 GHz, held so that the SBI2 output stays inside its swing at -32 dBm (core_gain_ceiling, extracted)
     - at most 19 dB
     - 13.89
     - 8.047
     - 12.15
     - 15.12
     - 12.67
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
     - -19.51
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
     - 0.728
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
     - 54.00
     - 41.28
     - 46.39
     - 59.12
     - 53.17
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
     - 4e-06
     - 0.011
     - 0.0022
     - 9.5e-06
     - met
   * - loss from the input port to the output port at 2.44 GHz with pd high, S21 in dB with its sign reversed (pd_isolation, extracted)
     - at least 30 dB
     - 48.71
     - 50.04
     - 50.42
     - 45.41
     - 47.30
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
     - 164
     - 201
     - 216
     - 94.71
     - 151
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
     - 88.34
     - 78.54
     - 88.59
     - 83.37
     - 82.28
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
     - 0.0082
     - 0.015
     - 0.0012
     - 0.017
     - 0.0078
     - met
