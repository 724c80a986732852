.. ------------------------------------------------------------------------------
.. parasitic_sweep.rst      written by scripts/parasitic_sweep.py (make parasitic_sweep)
.. ------------------------------------------------------------------------------

khucap sense-plate parasitic
============================

The sense plate of the sensor (``sns``) is the inverting input of the charge
amplifier, and its capacitance to ground adds to the noise gain of the loop
during the transfer. The bench fixture gives it 0.5 pF (``csns``). This
record gives the transfer figures as that parasitic grows, at the slow
corner, where the loop is slowest.

1 Run
-----

The figures were made by ``make parasitic_sweep`` on commit 2ed6f11, which
ran ``signoff sim signoff/khucap.toml settling noise --corner ss_cold
--at csns=0.5p,1p,2p,3p,4p,5p`` in 259 s of wall time, on the extracted ``ota``
and ``bias`` and the schematics of the other cells. Each row keeps the
conditions of its own configuration: slew and settling at Cs = 1 pF (falling
edge) and 5 pF (rising edge), noise at Cs = 5 pF and 85 C. The figures are
read from ``values.csv`` of that run. The corner ss_cold is listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - ss_cold
     - ss
     - 1.71
     - -20
     - high
     - high

2 Figures
---------

2.1 csns = 0.5 pF
~~~~~~~~~~~~~~~~~

The figures with a 0.5 pF parasitic are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Figure
     - Limit
     - Unit
     - Status
   * - slew
     - Cs 1 pF, falling edge
     - 3.92
     - at least 2.0
     - V/us
     - holds
   * - slew
     - Cs 5 pF, rising edge
     - 3.304
     - at least 2.0
     - V/us
     - holds
   * - settling
     - Cs 1 pF, falling edge
     - 0.4799
     - at most 2.0
     - us
     - holds
   * - settling
     - Cs 5 pF, rising edge
     - 0.7691
     - at most 2.0
     - us
     - holds
   * - noise
     - Cs 5 pF, 85 C
     - 0.824
     - at most 1.0
     - fF rms
     - holds

2.2 csns = 1 pF
~~~~~~~~~~~~~~~

The figures with a 1 pF parasitic are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Figure
     - Limit
     - Unit
     - Status
   * - slew
     - Cs 1 pF, falling edge
     - 3.893
     - at least 2.0
     - V/us
     - holds
   * - slew
     - Cs 5 pF, rising edge
     - 3.246
     - at least 2.0
     - V/us
     - holds
   * - settling
     - Cs 1 pF, falling edge
     - 0.5399
     - at most 2.0
     - us
     - holds
   * - settling
     - Cs 5 pF, rising edge
     - 0.7739
     - at most 2.0
     - us
     - holds
   * - noise
     - Cs 5 pF, 85 C
     - 0.8343
     - at most 1.0
     - fF rms
     - holds

2.3 csns = 2 pF
~~~~~~~~~~~~~~~

The figures with a 2 pF parasitic are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Figure
     - Limit
     - Unit
     - Status
   * - slew
     - Cs 1 pF, falling edge
     - 3.838
     - at least 2.0
     - V/us
     - holds
   * - slew
     - Cs 5 pF, rising edge
     - 3.127
     - at least 2.0
     - V/us
     - holds
   * - settling
     - Cs 1 pF, falling edge
     - 0.6488
     - at most 2.0
     - us
     - holds
   * - settling
     - Cs 5 pF, rising edge
     - 0.7466
     - at most 2.0
     - us
     - holds
   * - noise
     - Cs 5 pF, 85 C
     - 0.8553
     - at most 1.0
     - fF rms
     - holds

2.4 csns = 3 pF
~~~~~~~~~~~~~~~

The figures with a 3 pF parasitic are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Figure
     - Limit
     - Unit
     - Status
   * - slew
     - Cs 1 pF, falling edge
     - 3.785
     - at least 2.0
     - V/us
     - holds
   * - slew
     - Cs 5 pF, rising edge
     - 3.002
     - at least 2.0
     - V/us
     - holds
   * - settling
     - Cs 1 pF, falling edge
     - 0.7408
     - at most 2.0
     - us
     - holds
   * - settling
     - Cs 5 pF, rising edge
     - 0.4284
     - at most 2.0
     - us
     - holds
   * - noise
     - Cs 5 pF, 85 C
     - 0.8765
     - at most 1.0
     - fF rms
     - holds

2.5 csns = 4 pF
~~~~~~~~~~~~~~~

The figures with a 4 pF parasitic are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Figure
     - Limit
     - Unit
     - Status
   * - slew
     - Cs 1 pF, falling edge
     - 3.732
     - at least 2.0
     - V/us
     - holds
   * - slew
     - Cs 5 pF, rising edge
     - 2.876
     - at least 2.0
     - V/us
     - holds
   * - settling
     - Cs 1 pF, falling edge
     - 0.8154
     - at most 2.0
     - us
     - holds
   * - settling
     - Cs 5 pF, rising edge
     - 0.8011
     - at most 2.0
     - us
     - holds
   * - noise
     - Cs 5 pF, 85 C
     - 0.8979
     - at most 1.0
     - fF rms
     - holds

2.6 csns = 5 pF
~~~~~~~~~~~~~~~

The figures with a 5 pF parasitic are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Figure
     - Limit
     - Unit
     - Status
   * - slew
     - Cs 1 pF, falling edge
     - 3.678
     - at least 2.0
     - V/us
     - holds
   * - slew
     - Cs 5 pF, rising edge
     - 2.747
     - at least 2.0
     - V/us
     - holds
   * - settling
     - Cs 1 pF, falling edge
     - 0.8674
     - at most 2.0
     - us
     - holds
   * - settling
     - Cs 5 pF, rising edge
     - 0.9902
     - at most 2.0
     - us
     - holds
   * - noise
     - Cs 5 pF, 85 C
     - 0.9192
     - at most 1.0
     - fF rms
     - holds

3 Result
--------

Every row holds at every parasitic swept, up to 5 pF.

At 5 pF the figure nearest its limit is noise (Cs 5 pF, 85 C),
0.9192 fF rms against at most 1.0.
