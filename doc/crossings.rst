Corner crossings
================

The sign-off judges the amplifier at four corners (tt, ss_cold, ss_hot and
ff_cold). Each pairs slow transistors with slow passives, or fast with fast,
and ties the supply to the temperature in one way. The specification allows
any supply from 1.4 to 1.6 V at any temperature from -20 to 85 C, with any
mix of corner models, so five crossings of those ranges are run once before
the corners count as closed. At each crossing every block's own bench runs,
and so do the amplifier's ``rf`` and ``tran`` benches.

This run is outside CI. ``make check`` never runs it and it must not be added
there, because the crossings are not corners of the locked limits. Run it
again after any change to a drawn block, a schematic, the coil model, the
trim procedure or one of these benches, and once more before the corners are
declared closed.

Running the crossings
---------------------

The crossings are corners of a scratch configuration, ``build/cross/cross.toml``,
which includes the project's own and adds these corners:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - HBTs
     - Resistors
     - MIM capacitors
   * - slow_cold_high
     - slow
     - 1.6 V
     - -20 C
     - wcs
     - wcs
     - wcs
   * - fast_hot_low
     - fast
     - 1.4 V
     - 85 C
     - bcs
     - bcs
     - bcs
   * - fast_passives_slow
     - fast
     - 1.6 V
     - -20 C
     - bcs
     - wcs
     - wcs
   * - slow_passives_fast
     - slow
     - 1.4 V
     - 85 C
     - wcs
     - bcs
     - bcs
   * - fast_res_slow_cap_fast
     - fast
     - 1.6 V
     - -20 C
     - bcs
     - wcs
     - bcs

The last one is where the reference current, and with it the follower's
current, is lowest. Run everything from the project's root with

.. code-block:: sh

   python3 doc/crossings.py -j 3

The script writes the configuration, runs ``ref``, ``dac``, ``input``,
``second``, ``buffer``, ``rf`` and ``tran`` at every crossing in one
``signoff sim`` call (``dac`` without mismatch samples, so its rows
dac_monotonic and second_spread are left out), and writes
``doc/crossing_results.rst`` from the run's ``values.csv``. Add ``--reuse``
to write the page again from the runs already in ``build/cross/run``. On
three cores it took 25 minutes while other simulations shared the machine.

Results
-------

The table holds every row that signoff judged in these runs. ``--corner``
takes the place of each row's own corners, so the rows that the
configuration sets at tt alone are judged at the crossings too. Stretch rows
gate nothing.

.. include:: crossing_results.rst

Misses
------

These figures are from the run of the design that carries the damped base
line of Q4, CM2 at 202 fF and L4 at 250 pH. Five binding rows miss or did
not run, and ``signoff/pending`` lists each.

Imbalance at fast_passives_slow, 4.89 dB (at most 2 dB)
   No code qualifies, so the trim falls back to the smallest imbalance, at
   code 15 (S21 22.47 dB at 24.5 GHz and 27.36 dB at 36.5 GHz). With wcs MIM
   capacitors the notch sits near 28.7 GHz, nearer the lower band, and fast
   HBTs tilt the bands the same way. The trim sets stage 2's current and
   lifts both bands almost together, so no code takes out a tilt of this
   size. The notch-frequency trim is the remedy the design plans.

rf and tran at slow_passives_fast, not run
   ngspice's operating point failed at code 5 with "Timestep too small" in
   one of Q1's units, in both benches, so neither printed its figures and
   every row that reads them stands unmeasured there. The other 15 codes
   solved (supply current 22.3 to 26.8 mA). The same failure at code 5 was
   seen once at ss_hot in a standalone run of the ``rf`` deck outside
   signoff, while every run at the locked corners solved.

Stage-2 gain at fast_hot_low and slow_passives_fast, 4.84 and 1.98 dB (at least 6 dB)
   Both with 120 uA into the mirror input. With 270 uA the gain is 10.37 and
   7.61 dB. As at ss_hot, heat and bcs rppd lower the stage's own gain at
   its lowest current, and at fast_hot_low the amplifier meets every ``rf``
   row.

Follower current at fast_passives_slow and fast_res_slow_cap_fast, 11.82 mA (at most 11.5 mA)
   The window of the block row was set from 6.4 to 11.5 mA, 0.625 to 1.125
   times the 10.2 mA at typical, so that it still catches a broken replica
   ratio. Fast transistors with wcs rppd give 11.82 mA, 16 % over typical.
   The cause was not separated further, and the window was not widened. The ``tran`` error at
   these two crossings is 0.62 and 0.23 dB, so the follower works there.

Rejection at 30 GHz (stretch), 10.95 and 10.27 dB (at least 15 dB)
   At slow_cold_high and fast_passives_slow the notch follows the wcs MIM
   corner off 30 GHz, as at ss_cold and ss_hot.
