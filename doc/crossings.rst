Corner crossings
================

The sign-off judges the amplifier at four corners (tt, ss_cold, ss_hot and
ff_cold). Each pairs slow transistors with slow passives, or fast with fast,
and ties the supply to the temperature in one way. The specification allows
any supply from 1.4 to 1.6 V at any temperature from -20 to 85 C, with any
mix of corner models, and on a die the HBT and MIM corners move apart. Two
sets of corners outside the locked ones are therefore run before the corners
count as closed:

- five crossings of the supply, temperature and corner-model ranges, where
  every block's own bench runs, and so do the amplifier's ``rf``, ``tran``
  and ``dac`` benches;
- a grid of each HBT corner with each MIM corner (wcs, typical, bcs), with
  typical resistors, where ``rf`` runs, and ``kick`` at the code that the
  trim procedure picked there wherever the HBTs are fast or typical.

This run is outside CI. ``make check`` never runs it and it must not be added
there, because these are not corners of the locked limits. Run it again after
any change to a drawn block, a schematic, the coil model, the trim procedure
or one of these benches, and once more before the corners are declared
closed.

Running the crossings
---------------------

The corners are added to scratch configurations in ``build/cross/``, one
that includes the amplifier's own and one for each block. The five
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
   * - slow_cold
     - slow, wcs
     - 1.4 V
     - -20 C
     - no
   * - slow_hot
     - slow, wcs
     - 1.4 V
     - 85 C
     - no
   * - fast_cold
     - fast, bcs
     - 1.6 V
     - -20 C
     - at the picked code
   * - typical_cold
     - typical
     - 1.5 V
     - -20 C
     - at the picked code
   * - typical_hot
     - typical
     - 1.5 V
     - 85 C
     - at the picked code

Run everything from the project's root with

.. code-block:: sh

   python3 doc/crossings.py -j 6

The script writes the configurations, runs the benches (``dac`` without
mismatch samples, so its rows dac_monotonic and second_spread are left out)
and writes ``doc/crossing_results.rst`` from the runs' ``values.csv`` and
logs. Add ``--reuse`` to write the page again from the runs already in
``build/cross``. With ``-j 6`` it took 5 minutes on an 8-core machine that a fresh-clone build shared.

Results
-------

The table holds every row that signoff judged in these runs. ``--corner``
takes the place of each row's own corners, so the rows that the
configuration sets at tt alone are judged here too. Stretch rows gate
nothing. Every trim code solved its operating point at every crossing and
grid corner, with each code's stage-2 current between 0.89 and 0.99 times
the mirrors' value. Newton converged from the bias start at every code
except code 1 at the three typical-HBT grid corners at -20 C, where ngspice
fell back on gmin stepping, which solved.

.. include:: crossing_results.rst

Misses
------

These figures are from the run named at the head of the results table. The
binding rows that miss stand in ``signoff/pending``.

Imbalance at fast_passives_slow, 4.89 dB (at most 2 dB)
   No code qualifies, so the trim falls back on gain and rejection and picks
   code 15 (S21 22.47 dB at 24.5 GHz and 27.36 dB at 36.5 GHz, 23.7 dB of
   rejection). With wcs MIM capacitors the notch sits near 28.7 GHz, nearer
   the lower band, and fast HBTs tilt the bands the same way. The depth code
   lifts both bands almost together, so no code takes out a tilt of this
   size.

Imbalance at slow_passives_fast, 3.08 dB (at most 2 dB)
   With the operating point solved at every code, ``rf`` and ``tran`` run
   here now. No code qualifies, and the trim picks code 5 with 16.15 /
   13.07 dB and 37.9 dB of rejection. The bcs MIM capacitors lift the
   passband peaks while the slow HBTs lose gain at 36.5 GHz.

Imbalance over the grid, 2.28 to 4.49 dB (at most 2 dB)
   Where the HBT and MIM corners part, the bands tilt: slow HBTs with typical
   or bcs MIM (slow_hot_mim_typ 2.68 dB, slow_hot_mim_bcs 3.05 dB), fast HBTs
   with wcs or typical MIM (fast_cold_mim_wcs 4.49 dB, fast_cold_mim_typ
   2.28 dB), and typical HBTs with wcs MIM at -20 C (2.59 dB). Every other
   ``rf`` row holds over the grid, S21 at 36.5 GHz is at least 13.03 dB, and
   every ``kick`` run is stable (decay at most 0.0031). The tilt trim at Z is
   the remedy that the design plans.

Stage-2 gain at fast_hot_low and slow_passives_fast, 5.22 and 2.52 dB (at least 6 dB)
   Both with 120 uA into the mirror input, in the block's own bench, which
   places the buffer behind the block as a schematic. As at ss_hot, heat and
   bcs rppd lower the stage's own gain at its lowest current, and at
   fast_hot_low the amplifier meets every ``rf`` row.

Follower current at fast_passives_slow and fast_res_slow_cap_fast, 11.82 mA (at most 11.5 mA)
   The window of the block row was set from 6.4 to 11.5 mA, 0.625 to 1.125
   times the 10.2 mA at typical, so that it still catches a broken replica
   ratio. Fast transistors with wcs rppd give 11.82 mA, 16 % over typical.
   The cause was not separated further, and the window was not widened. The
   ``tran`` error at these two crossings is 0.62 and 0.23 dB, so the follower
   works there.

Rejection at 30 GHz (stretch), 9.3 to 14.7 dB (at least 15 dB)
   Wherever the MIM corner is wcs, and at slow_hot_mim_bcs and
   slow_passives_fast, the notch lies off 30 GHz, as at ss_cold and ss_hot.
   The notch-frequency trim is the remedy that the design plans.
