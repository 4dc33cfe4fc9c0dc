Corner crossings
================

The sign-off judges the amplifier at four corners (tt, ss_cold, ss_hot and
ff_cold). Each pairs slow transistors with slow passives, or fast with fast,
and ties the supply to the temperature in one way. The specification allows
any supply from 1.4 to 1.6 V at any temperature from -20 to 85 C, with any
mix of corner models, and on a die the HBT and MIM corners move apart. Two
sets of corners outside the locked ones are therefore run before the corners
count as closed:

- six crossings of the supply, temperature and corner-model ranges, where
  every block's own bench runs, and so do the amplifier's ``rf``, ``tran``
  and ``dac`` benches;
- a grid of each HBT corner with each MIM corner (wcs, typical, bcs), with
  typical resistors, where ``rf`` runs, and ``kick`` at the code pair that
  the trim procedure picked there wherever the HBTs are fast or typical.

This run is outside CI. ``make check`` never runs it and it must not be added
there, because these are not corners of the locked limits. Run it again after
any change to a drawn block, a schematic, the coil model, the trim procedure
or one of these benches, and once more before the corners are declared
closed.

Running the crossings
---------------------

The corners are added to scratch configurations in ``build/cross/``, one
that includes the amplifier's own and one for each block. The six
crossings are:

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
   * - slow_hot_high
     - slow
     - 1.6 V
     - 85 C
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
current, is lowest. The grid takes five points, and each of them with wcs,
typical and bcs MIM capacitors (suffixes ``_mim_wcs``, ``_mim_typ`` and
``_mim_bcs``):

.. list-table::
   :header-rows: 1

   * - Point
     - Transistors and HBTs
     - Supply
     - Temperature
     - ``kick``
     - ``stress``
   * - slow_cold
     - slow, wcs
     - 1.4 V
     - -20 C
     - no
     - no
   * - slow_hot
     - slow, wcs
     - 1.4 V
     - 85 C
     - no
     - no
   * - fast_cold
     - fast, bcs
     - 1.6 V
     - -20 C
     - at the picked codes
     - at the picked code pair
   * - typical_cold
     - typical
     - 1.5 V
     - -20 C
     - at the picked codes
     - no
   * - typical_hot
     - typical
     - 1.5 V
     - 85 C
     - at the picked codes
     - no

``stress`` also runs at one corner outside the grid, fast_cold_low_mim_wcs
(fast transistors and HBTs, wcs MIM, bcs resistors, 1.4 V and -20 C), where
Q3 peaked at 1.351 V at depth code 0 with the tilt bank at code 7, above
ff_cold. It runs its own trim, so it takes the code pair that the trim picks
there.

Run everything from the project's root with

.. code-block:: sh

   python3 doc/crossings.py -j 6

The script writes the configurations, runs the benches (``dac`` without
mismatch samples, so its rows dac_monotonic and second_spread are left out)
and writes ``doc/crossing_results.rst`` from the runs' ``values.csv`` and
logs. Add ``--reuse`` to write the page again from the runs already in
``build/cross``. The ``kick`` runs take the picked depth code from ``rf``
and take the tilt step again themselves, which gives the same tilt code. The
``stress`` runs take both steps of the trim themselves.
With ``-j 3`` it took 51 minutes on an 8-core machine that ``make check``
and the long records shared.

Results
-------

The table holds every row that signoff judged in these runs. ``--corner``
takes the place of each row's own corners, so the rows that the
configuration sets at tt alone are judged here too. Stretch rows gate
nothing. Every trim code solved its operating point at every crossing and
grid corner, with each code's stage-2 current between 0.89 and 0.99 times
the mirrors' value. Newton converged from the bias start at every code of
``rf``, ``tran``, ``kick`` and ``stress``; only the ``dac`` deck starts
with gmin stepping, as it always does. Every block runs from its extracted
layout.

.. include:: crossing_results.rst

Misses
------

These figures are from the run named at the head of the results table. The
binding rows that miss stand in ``signoff/pending``. With the drawn tilt
bank, the imbalance holds at 2 dB or less with S21 at 13 dB or more at every
crossing and every grid corner. The closest are slow_passives_fast
(1.98 dB, S21 15.75 / 13.77 dB), slow_hot_mim_typ (1.95 dB),
slow_hot_mim_bcs (1.95 dB), fast_cold_mim_wcs (1.89 dB) and
fast_passives_slow (1.89 dB), where the trim takes tilt code 0 or 7, the
ends of the bank. slow_hot_high gives 1.02 dB. Every ``kick`` run on the
grid is stable (decay ratio at most 0.0040), and every ``stress`` run stays
under 1.4 V (1.25 to 1.38 V, highest at fast_cold_mim_wcs, in Q5).

The trim picks these tilt codes (depth codes in brackets):

.. list-table::
   :header-rows: 1

   * - Corner
     - Tilt code
     - Corner
     - Tilt code
   * - slow_cold_high
     - 2 (9)
     - slow_hot_mim_typ
     - 0 (7)
   * - slow_hot_high
     - 0 (12)
     - slow_hot_mim_bcs
     - 0 (9)
   * - fast_hot_low
     - 6 (3)
     - fast_cold_mim_wcs
     - 7 (8)
   * - fast_passives_slow
     - 7 (10)
     - fast_cold_mim_typ
     - 7 (3)
   * - slow_passives_fast
     - 0 (5)
     - fast_cold_mim_bcs
     - 4 (3)
   * - fast_res_slow_cap_fast
     - 5 (5)
     - typical_cold_mim_wcs
     - 7 (5)
   * - slow_cold_mim_wcs
     - 2 (7)
     - typical_cold_mim_typ
     - 5 (5)
   * - slow_cold_mim_typ
     - 1 (6)
     - typical_cold_mim_bcs
     - 3 (4)
   * - slow_cold_mim_bcs
     - 1 (6)
     - typical_hot_mim_wcs
     - 5 (7)
   * - slow_hot_mim_wcs
     - 0 (10)
     - typical_hot_mim_typ
     - 2 (7)
   * - typical_hot_mim_bcs
     - 2 (7)
     - 
     - 

Stage-2 gain at slow_passives_fast and fast_hot_low, 3.59 and 4.53 dB (at least 6 dB)
   With 120 uA into the mirror input, in the block's own bench, which
   places the buffer and the tilt bank behind the block as schematics and
   takes the tilt code that balances the stage's own gain. Heat and bcs
   rppd lower the stage's gain at its lowest current. The amplifier meets
   every ``rf`` row at both crossings.

Tilt bank capacitance ratio at slow_passives_fast, fast_hot_low and slow_hot_high, 1.66, 1.84 and 1.85 (at least 2)
   The hot switches' resistance pulls the on capacitance down, as at ss_hot.

Rejection at 30 GHz (stretch), 7.4 to 13.6 dB (at least 15 dB)
   Wherever the MIM corner is wcs, and at slow_hot_mim_bcs and
   slow_passives_fast, the notch lies off 30 GHz, as at ss_cold and ss_hot.
   The notch-frequency trim is the remedy that the design plans.
