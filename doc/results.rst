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
   * - bin
     -
     - 3
     - 1
     - 1
     - 5
     - 0
     -
   * - rail code
     -
     - 18
     - 0
     - 1
     - 10
     - 0
     -
   * - low gain
     -
     - 0
     - 0
     - 0
     - 1
     - 1
     -
   * - tester current (uA)
     -
     - 515.1
     - 439.5
     - 439.5
     - 587.5
     - 377.8
     -
   * - power (mW)
     -
     - 0.597
     - 0.453
     - 0.673
     - 0.978
     - 0.820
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
     - 10.43
     -
     -
     -
     -
     - met
   * - S21, least across 2.40 to 2.48 GHz (s21_band, extracted)
     - at least 7 dB
     - 10.02
     - 8.411
     - 10.00
     - 10.29
     - 8.426
     - met
   * - transducer gain of a 2.44 GHz tone in a transient that starts at power-down release (gain_awake, extracted)
     - at least 7 dB
     - 10.19
     - 8.596
     - 10.16
     - 10.35
     - 8.492
     - met
   * - S21 across the band, every mismatch sample at typical (s21_mismatch, extracted)
     - at least 7 dB
     - 9.886 to 10.13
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
     - 4.576
     - 4.348
     - 5.019
     - 2.909
     - 3.256
     - met
   * - noise figure, most across the band, at typical (nf_typical, extracted)
     - at most 4.5 dB
     - 4.576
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
     - -11.79
     - -10.16
     - -10.68
     - -22.19
     - -20.71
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
     - -31.56
     - -26.39
     - -29.54
     - -31.69
     - -27.69
     - met
   * - least follower channel current over the cycle at -32 dBm input (follower_headroom, extracted)
     - at least 0 uA
     - 47.70
     - 30.90
     - 31.37
     - 52.26
     - 42.54
     - met
   * - SBI2 output peak swing at -32 dBm input, with three sigma of its mismatch offset added (sbi2_swing, extracted)
     - at most 250 mV
     - 295
     - 270
     - 310
     - 286
     - 257
     - missed at tt, ss_cold, ss_hot, ff_cold, ss_cold_hv (pending)
   * - gain from the SBI1 gate to the SBI2 output at 2.44 GHz, held so that the SBI2 output stays inside its swing at -32 dBm (core_gain_ceiling, extracted)
     - at most 19 dB
     - 15.78
     - 14.23
     - 16.33
     - 16.90
     - 14.61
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
     - -22.45
     -
     -
     -
     -
     - missed at tt (stretch)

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
     - 0.597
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
     - 56.20
     - 45.43
     - 48.07
     - 61.34
     - 56.16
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
     - 174
     - 136
     - 256
     - 232
     - 150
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
     - 88.02
     - 74.65
     - 80.77
     - 81.85
     - 80.50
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
     - 0.332
     - 0.341
     - 0.309
     - 0.230
     - 0.230
     - met
