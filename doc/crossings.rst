Corner crossings
================

The sign-off judges the amplifier at four corners (tt, ss_cold, ss_hot and
ff_cold). Each pairs slow transistors with slow passives, or fast with fast,
and ties the supply to the temperature in one way. The specification allows
any supply from 1.4 to 1.6 V at any temperature from -20 to 85 C, with any
mix of corner models, so four crossings of those ranges are run once before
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
three cores it takes about CROSS_MINUTES minutes.

Results
-------

The table holds every row that signoff judged in these runs. ``--corner``
takes the place of each row's own corners, so the rows that the
configuration sets at tt alone are judged at the crossings too. Stretch rows
gate nothing.

.. include:: crossing_results.rst

Misses
------

Every run finished. Five binding rows miss, three of them at
slow_passives_fast. The readings below also use check runs of the same
command form that are not in the table: the locked corners ss_hot and
ff_cold, the crossings at 27 C (``--at temp=27``) and on the schematic
(``--schematic``), and the hot crossings with only the resistors or only the
MIM capacitors at bcs.

Imbalance at fast_passives_slow, 4.36 dB (at most 2 dB)
   No code qualifies, so the trim falls back to the smallest imbalance,
   which lies at code 15, the end of the span (S21 is 22.91 dB at 24.5 GHz
   and 27.27 dB at 36.5 GHz). Two tilts add here that the locked corners set
   against each other. With wcs MIM capacitors the notch sits at 28.7 GHz
   (31.1 GHz at ff_cold), nearer the lower band, and at code 7 the upper
   band stands 6.2 dB higher over the lower one than at ff_cold, which
   differs only in its passives. Fast HBTs tilt the same way, by 4.4 dB
   against slow_cold_high, which differs only in its transistors. The trim
   sets stage 2's current and lifts both bands almost together. Over the 16
   codes the imbalance moves only from 7.18 to 4.36 dB, so no code can take
   out a tilt of this size.

Imbalance and S21 at 36.5 GHz at slow_passives_fast, 2.34 and 10.84 dB
   The same two tilts add the other way. With bcs MIM capacitors the notch
   sits at 31.3 GHz, and at code 7 the lower band leads by 3.21 dB, against
   1.02 dB at ss_hot (only the passives differ) and 0.67 dB at fast_hot_low
   (only the transistors differ). The imbalance grows with the code, from
   2.34 dB at code 0 to 3.76 dB at code 15, so the fallback picks code 0,
   which is the lowest stage-2 current. There S21 at 36.5 GHz is 10.84 dB.
   Stage 2 is also short of gain at this crossing (see the next entry). No
   code gives both 13 dB at 36.5 GHz and 2 dB of imbalance, and the first
   code above 13 dB (code 5, 13.37 dB) has 3.01 dB of imbalance.

Stage-2 gain at fast_hot_low and slow_passives_fast, 5.16 and 2.19 dB (at least 6 dB)
   Both values are those with 120 uA into the mirror input. With 270 uA the
   gain is 10.67 and 7.81 dB. The row has little margin on the extracted
   block even at the locked corners, with 6.81 dB at tt, and it misses at
   ss_hot as well (4.11 dB). Heat costs about 2 dB. At 27 C the two
   crossings give 6.89 and 4.19 dB, because the bench holds the bias current
   while gm falls with temperature and the HBTs slow down. Each passive at
   bcs costs about 1 dB more. At slow_passives_fast the gain is 3.11 dB with
   only the resistors at bcs and 3.21 dB with only the MIM capacitors,
   against 4.11 dB with both at wcs, which points to the lower rppd load and
   a stage-2 load resonance moved by the smaller MIM capacitance. Extraction
   takes another 1.4 to 2 dB, since the schematic gives 6.54 and 4.21 dB at
   these crossings. At fast_hot_low the amplifier meets every ``rf`` row, so
   there only the block row's floor is missed. At slow_passives_fast the
   same shortfall lowers S21 in both bands.

Rejection at 30 GHz (stretch), 13.22, 12.31 and 11.34 dB (at least 15 dB)
   These are the figures at slow_cold_high, fast_passives_slow and
   slow_passives_fast. The notch follows the MIM corner, to 28.6 or 28.7 GHz
   with wcs and to 31.2 or 31.5 GHz with bcs, so the blocker at 30 GHz falls
   on one of its slopes. The row misses at ss_hot too (12.02 dB), and it is
   met at fast_hot_low (15.43 dB) and ff_cold (15.18 dB) with little to
   spare.

Stretch gain and rejection at slow_passives_fast, 13.18, 10.84 and 20.01 dB
   These follow from the pick of code 0 and the low stage-2 gain described
   above.
