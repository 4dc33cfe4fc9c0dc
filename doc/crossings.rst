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

The crossings are corners of a scratch configuration that includes the
project's own. Save it as ``build/cross/cross.toml``, inside the build folder,
which is not committed. signoff resolves every path in a configuration from
the project's root, so the include names the project's configuration as it
stands there:

.. code-block:: toml

   include = ["signoff/divnotch.toml"]

   # Slow transistors at the highest supply and coldest
   [[corner]]
   name = "slow_cold_high"
   process = "ss"
   vdd = 1.6
   temp = -20
   res = "wcs"
   cap = "wcs"
   hbt = "wcs"

   # Fast transistors at the lowest supply and hottest
   [[corner]]
   name = "fast_hot_low"
   process = "ff"
   vdd = 1.4
   temp = 85
   res = "bcs"
   cap = "bcs"
   hbt = "bcs"

   # Fast transistors with slow passives
   [[corner]]
   name = "fast_passives_slow"
   process = "ff"
   vdd = 1.6
   temp = -20
   hbt = "bcs"
   res = "wcs"
   cap = "wcs"

   # Slow transistors with fast passives
   [[corner]]
   name = "slow_passives_fast"
   process = "ss"
   vdd = 1.4
   temp = 85
   hbt = "wcs"
   res = "bcs"
   cap = "bcs"

Run each bench (``ref``, ``dac``, ``input``, ``second``, ``buffer``, ``rf``
and ``tran``) at each crossing from the project's root, one bench and one thread
per run and at most three runs at a time:

.. code-block:: sh

   signoff sim -j 1 build/cross/cross.toml BENCH --corner CROSSING --out build/cross/BENCH_CROSSING

Give ``dac`` the option ``--samples 0``. Its rows dac_monotonic and
second_spread need 30 mismatch samples, which this run leaves out. On one core
``rf`` and ``tran`` take 2 to 6 minutes each and a block bench well under a
minute.

Results
-------

The figures are from 2026-12-20, at commit a36712f with the drawn
``lna_buffer`` that was not yet committed. Every block is drawn, so each run
simulated the extracted blocks. signoff closed every run with "Configured
netlists" (never "Schematic of"), and every netlist in the runs' ``netlists``
folders is headed "extracted by Magic".

The table holds every row that signoff judged in these runs, with figures as
it printed them, rounded. ``--corner`` takes the place of each row's own
corners, so the rows that the configuration sets at tt alone (marked tt row)
are judged at the crossings too. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 10 6 14 8 22 6 34

   * - Crossing
     - Bench
     - Figure
     - Result
     - Row and limit
     - Verdict
     - Command
   * - slow_cold_high
     - ref
     - ``ref.ibias1_ua``
     - 239.4 uA
     - ibias1, at least 180 and at most 420 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner slow_cold_high --out build/cross/ref_slow_cold_high``
   * - slow_cold_high
     - ref
     - ``ref.ibias2_ua``
     - 79.83 uA
     - ibias2, at least 60 and at most 140 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner slow_cold_high --out build/cross/ref_slow_cold_high``
   * - slow_cold_high
     - ref
     - ``ref.ibias3_ua``
     - 159.2 uA
     - ibias3, at least 120 and at most 280 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner slow_cold_high --out build/cross/ref_slow_cold_high``
   * - slow_cold_high
     - ref
     - ``ref.iref_ua``
     - 7.87 uA
     - iref, at least 6 and at most 14 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner slow_cold_high --out build/cross/ref_slow_cold_high``
   * - slow_cold_high
     - ref
     - ``ref.startup_pct``
     - 0.0034 %
     - startup_leg, at most 1 %
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner slow_cold_high --out build/cross/ref_slow_cold_high``
   * - slow_cold_high
     - dac
     - ``dac.full_scale_ua``
     - 117.8 uA
     - dac_full_scale, at least 90 and at most 210 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml dac --corner slow_cold_high --samples 0 --out build/cross/dac_slow_cold_high``
   * - slow_cold_high
     - dac
     - ``dac.supply_ua``
     - 87.77 uA
     - bias_supply, at most 600 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml dac --corner slow_cold_high --samples 0 --out build/cross/dac_slow_cold_high``
   * - slow_cold_high
     - input
     - ``input.input_ma``
     - 5.71 mA
     - input_current, at least 5 and at most 7 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml input --corner slow_cold_high --out build/cross/input_slow_cold_high``
   * - slow_cold_high
     - input
     - ``input.s11_low_db``
     - -10.53 dB
     - input_match_low, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml input --corner slow_cold_high --out build/cross/input_slow_cold_high``
   * - slow_cold_high
     - input
     - ``input.s11_high_db``
     - -10.11 dB
     - input_match_high, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml input --corner slow_cold_high --out build/cross/input_slow_cold_high``
   * - slow_cold_high
     - second
     - ``second.second_low_ma``
     - 2.76 mA
     - second_current_low, at least 2.3 and at most 3.5 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml second --corner slow_cold_high --out build/cross/second_slow_cold_high``
   * - slow_cold_high
     - second
     - ``second.second_high_ma``
     - 6.18 mA
     - second_current_high, at least 5.2 and at most 7.2 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml second --corner slow_cold_high --out build/cross/second_slow_cold_high``
   * - slow_cold_high
     - second
     - ``second.second_gain_db``
     - 8.09 dB
     - second_gain, at least 6 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml second --corner slow_cold_high --out build/cross/second_slow_cold_high``
   * - slow_cold_high
     - buffer
     - ``buffer.buffer_ma``
     - 10.16 mA
     - buffer_current, at least 5 and at most 12 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml buffer --corner slow_cold_high --out build/cross/buffer_slow_cold_high``
   * - slow_cold_high
     - buffer
     - ``buffer.buffer_gain_db``
     - -4.55 dB
     - buffer_gain, at least -6 and at most 0 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml buffer --corner slow_cold_high --out build/cross/buffer_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.s21_low_db``
     - 17.56 dB
     - s21_low, at least 13 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.s21_high_db``
     - 18.42 dB
     - s21_high, at least 13 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.imbalance_db``
     - 0.86 dB
     - imbalance, at most 2 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.rejection_db``
     - 41.02 dB
     - rejection, at least 15 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.nf_low_db``
     - 2.64 dB
     - nf_low, at most 5.5 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.nf_high_db``
     - 3.34 dB
     - nf_high, at most 5.5 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.s11_low_db``
     - -10.02 dB
     - s11_low, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.s11_high_db``
     - -9.30 dB
     - s11_high, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.mu_min``
     - 1.022
     - stability, at least 1
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.s21_low_db``
     - 17.56 dB
     - stretch_s21_low, at least 15 dB (stretch, tt row)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.s21_high_db``
     - 18.42 dB
     - stretch_s21_high, at least 15 dB (stretch, tt row)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.rejection_db``
     - 41.02 dB
     - stretch_rejection, at least 25 dB (stretch, tt row)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.rejection_30ghz_db``
     - 13.22 dB
     - rejection_30ghz, at least 15 dB (stretch)
     - missed
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - rf
     - ``rf.null_code``
     - 10
     - null_inside_span, at least 1 and at most 14
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_cold_high --out build/cross/rf_slow_cold_high``
   * - slow_cold_high
     - tran
     - ``tran.error_db``
     - 0.29 dB
     - function_typical, at most 1 dB (tt row)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml tran --corner slow_cold_high --out build/cross/tran_slow_cold_high``
   * - slow_cold_high
     - tran
     - ``tran.error_db``
     - 0.29 dB
     - function, at most 1 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml tran --corner slow_cold_high --out build/cross/tran_slow_cold_high``
   * - fast_hot_low
     - ref
     - ``ref.ibias1_ua``
     - 395.1 uA
     - ibias1, at least 180 and at most 420 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner fast_hot_low --out build/cross/ref_fast_hot_low``
   * - fast_hot_low
     - ref
     - ``ref.ibias2_ua``
     - 131.8 uA
     - ibias2, at least 60 and at most 140 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner fast_hot_low --out build/cross/ref_fast_hot_low``
   * - fast_hot_low
     - ref
     - ``ref.ibias3_ua``
     - 260.0 uA
     - ibias3, at least 120 and at most 280 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner fast_hot_low --out build/cross/ref_fast_hot_low``
   * - fast_hot_low
     - ref
     - ``ref.iref_ua``
     - 12.99 uA
     - iref, at least 6 and at most 14 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner fast_hot_low --out build/cross/ref_fast_hot_low``
   * - fast_hot_low
     - ref
     - ``ref.startup_pct``
     - 0.0079 %
     - startup_leg, at most 1 %
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner fast_hot_low --out build/cross/ref_fast_hot_low``
   * - fast_hot_low
     - dac
     - ``dac.full_scale_ua``
     - 194.5 uA
     - dac_full_scale, at least 90 and at most 210 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml dac --corner fast_hot_low --samples 0 --out build/cross/dac_fast_hot_low``
   * - fast_hot_low
     - dac
     - ``dac.supply_ua``
     - 144.9 uA
     - bias_supply, at most 600 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml dac --corner fast_hot_low --samples 0 --out build/cross/dac_fast_hot_low``
   * - fast_hot_low
     - input
     - ``input.input_ma``
     - 5.76 mA
     - input_current, at least 5 and at most 7 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml input --corner fast_hot_low --out build/cross/input_fast_hot_low``
   * - fast_hot_low
     - input
     - ``input.s11_low_db``
     - -9.19 dB
     - input_match_low, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml input --corner fast_hot_low --out build/cross/input_fast_hot_low``
   * - fast_hot_low
     - input
     - ``input.s11_high_db``
     - -9.02 dB
     - input_match_high, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml input --corner fast_hot_low --out build/cross/input_fast_hot_low``
   * - fast_hot_low
     - second
     - ``second.second_low_ma``
     - 2.80 mA
     - second_current_low, at least 2.3 and at most 3.5 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml second --corner fast_hot_low --out build/cross/second_fast_hot_low``
   * - fast_hot_low
     - second
     - ``second.second_high_ma``
     - 6.25 mA
     - second_current_high, at least 5.2 and at most 7.2 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml second --corner fast_hot_low --out build/cross/second_fast_hot_low``
   * - fast_hot_low
     - second
     - ``second.second_gain_db``
     - 5.16 dB
     - second_gain, at least 6 dB
     - missed
     - ``signoff sim -j 1 build/cross/cross.toml second --corner fast_hot_low --out build/cross/second_fast_hot_low``
   * - fast_hot_low
     - buffer
     - ``buffer.buffer_ma``
     - 10.20 mA
     - buffer_current, at least 5 and at most 12 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml buffer --corner fast_hot_low --out build/cross/buffer_fast_hot_low``
   * - fast_hot_low
     - buffer
     - ``buffer.buffer_gain_db``
     - -4.65 dB
     - buffer_gain, at least -6 and at most 0 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml buffer --corner fast_hot_low --out build/cross/buffer_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.s21_low_db``
     - 19.89 dB
     - s21_low, at least 13 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.s21_high_db``
     - 19.60 dB
     - s21_high, at least 13 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.imbalance_db``
     - 0.29 dB
     - imbalance, at most 2 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.rejection_db``
     - 53.87 dB
     - rejection, at least 15 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.nf_low_db``
     - 2.52 dB
     - nf_low, at most 5.5 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.nf_high_db``
     - 3.39 dB
     - nf_high, at most 5.5 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.s11_low_db``
     - -10.10 dB
     - s11_low, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.s11_high_db``
     - -10.02 dB
     - s11_high, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.mu_min``
     - 1.012
     - stability, at least 1
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.s21_low_db``
     - 19.89 dB
     - stretch_s21_low, at least 15 dB (stretch, tt row)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.s21_high_db``
     - 19.60 dB
     - stretch_s21_high, at least 15 dB (stretch, tt row)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.rejection_db``
     - 53.87 dB
     - stretch_rejection, at least 25 dB (stretch, tt row)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.rejection_30ghz_db``
     - 15.43 dB
     - rejection_30ghz, at least 15 dB (stretch)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - rf
     - ``rf.null_code``
     - 4
     - null_inside_span, at least 1 and at most 14
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_hot_low --out build/cross/rf_fast_hot_low``
   * - fast_hot_low
     - tran
     - ``tran.error_db``
     - 0.05 dB
     - function_typical, at most 1 dB (tt row)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml tran --corner fast_hot_low --out build/cross/tran_fast_hot_low``
   * - fast_hot_low
     - tran
     - ``tran.error_db``
     - 0.05 dB
     - function, at most 1 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml tran --corner fast_hot_low --out build/cross/tran_fast_hot_low``
   * - fast_passives_slow
     - ref
     - ``ref.ibias1_ua``
     - 232.4 uA
     - ibias1, at least 180 and at most 420 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner fast_passives_slow --out build/cross/ref_fast_passives_slow``
   * - fast_passives_slow
     - ref
     - ``ref.ibias2_ua``
     - 77.48 uA
     - ibias2, at least 60 and at most 140 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner fast_passives_slow --out build/cross/ref_fast_passives_slow``
   * - fast_passives_slow
     - ref
     - ``ref.ibias3_ua``
     - 154.6 uA
     - ibias3, at least 120 and at most 280 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner fast_passives_slow --out build/cross/ref_fast_passives_slow``
   * - fast_passives_slow
     - ref
     - ``ref.iref_ua``
     - 7.75 uA
     - iref, at least 6 and at most 14 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner fast_passives_slow --out build/cross/ref_fast_passives_slow``
   * - fast_passives_slow
     - ref
     - ``ref.startup_pct``
     - 0.044 %
     - startup_leg, at most 1 %
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner fast_passives_slow --out build/cross/ref_fast_passives_slow``
   * - fast_passives_slow
     - dac
     - ``dac.full_scale_ua``
     - 116.1 uA
     - dac_full_scale, at least 90 and at most 210 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml dac --corner fast_passives_slow --samples 0 --out build/cross/dac_fast_passives_slow``
   * - fast_passives_slow
     - dac
     - ``dac.supply_ua``
     - 85.30 uA
     - bias_supply, at most 600 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml dac --corner fast_passives_slow --samples 0 --out build/cross/dac_fast_passives_slow``
   * - fast_passives_slow
     - input
     - ``input.input_ma``
     - 5.79 mA
     - input_current, at least 5 and at most 7 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml input --corner fast_passives_slow --out build/cross/input_fast_passives_slow``
   * - fast_passives_slow
     - input
     - ``input.s11_low_db``
     - -10.55 dB
     - input_match_low, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml input --corner fast_passives_slow --out build/cross/input_fast_passives_slow``
   * - fast_passives_slow
     - input
     - ``input.s11_high_db``
     - -11.76 dB
     - input_match_high, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml input --corner fast_passives_slow --out build/cross/input_fast_passives_slow``
   * - fast_passives_slow
     - second
     - ``second.second_low_ma``
     - 2.83 mA
     - second_current_low, at least 2.3 and at most 3.5 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml second --corner fast_passives_slow --out build/cross/second_fast_passives_slow``
   * - fast_passives_slow
     - second
     - ``second.second_high_ma``
     - 6.30 mA
     - second_current_high, at least 5.2 and at most 7.2 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml second --corner fast_passives_slow --out build/cross/second_fast_passives_slow``
   * - fast_passives_slow
     - second
     - ``second.second_gain_db``
     - 10.69 dB
     - second_gain, at least 6 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml second --corner fast_passives_slow --out build/cross/second_fast_passives_slow``
   * - fast_passives_slow
     - buffer
     - ``buffer.buffer_ma``
     - 11.82 mA
     - buffer_current, at least 5 and at most 12 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml buffer --corner fast_passives_slow --out build/cross/buffer_fast_passives_slow``
   * - fast_passives_slow
     - buffer
     - ``buffer.buffer_gain_db``
     - -3.58 dB
     - buffer_gain, at least -6 and at most 0 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml buffer --corner fast_passives_slow --out build/cross/buffer_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.s21_low_db``
     - 22.91 dB
     - s21_low, at least 13 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.s21_high_db``
     - 27.27 dB
     - s21_high, at least 13 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.imbalance_db``
     - 4.36 dB
     - imbalance, at most 2 dB
     - missed
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.rejection_db``
     - 25.18 dB
     - rejection, at least 15 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.nf_low_db``
     - 1.85 dB
     - nf_low, at most 5.5 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.nf_high_db``
     - 2.36 dB
     - nf_high, at most 5.5 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.s11_low_db``
     - -10.21 dB
     - s11_low, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.s11_high_db``
     - -10.55 dB
     - s11_high, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.mu_min``
     - 1.017
     - stability, at least 1
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.s21_low_db``
     - 22.91 dB
     - stretch_s21_low, at least 15 dB (stretch, tt row)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.s21_high_db``
     - 27.27 dB
     - stretch_s21_high, at least 15 dB (stretch, tt row)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.rejection_db``
     - 25.18 dB
     - stretch_rejection, at least 25 dB (stretch, tt row)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.rejection_30ghz_db``
     - 12.31 dB
     - rejection_30ghz, at least 15 dB (stretch)
     - missed
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - rf
     - ``rf.null_code``
     - 7
     - null_inside_span, at least 1 and at most 14
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner fast_passives_slow --out build/cross/rf_fast_passives_slow``
   * - fast_passives_slow
     - tran
     - ``tran.error_db``
     - 0.41 dB
     - function_typical, at most 1 dB (tt row)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml tran --corner fast_passives_slow --out build/cross/tran_fast_passives_slow``
   * - fast_passives_slow
     - tran
     - ``tran.error_db``
     - 0.41 dB
     - function, at most 1 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml tran --corner fast_passives_slow --out build/cross/tran_fast_passives_slow``
   * - slow_passives_fast
     - ref
     - ``ref.ibias1_ua``
     - 407.7 uA
     - ibias1, at least 180 and at most 420 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner slow_passives_fast --out build/cross/ref_slow_passives_fast``
   * - slow_passives_fast
     - ref
     - ``ref.ibias2_ua``
     - 136.0 uA
     - ibias2, at least 60 and at most 140 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner slow_passives_fast --out build/cross/ref_slow_passives_fast``
   * - slow_passives_fast
     - ref
     - ``ref.ibias3_ua``
     - 265.4 uA
     - ibias3, at least 120 and at most 280 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner slow_passives_fast --out build/cross/ref_slow_passives_fast``
   * - slow_passives_fast
     - ref
     - ``ref.iref_ua``
     - 13.16 uA
     - iref, at least 6 and at most 14 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner slow_passives_fast --out build/cross/ref_slow_passives_fast``
   * - slow_passives_fast
     - ref
     - ``ref.startup_pct``
     - 0.00047 %
     - startup_leg, at most 1 %
     - met
     - ``signoff sim -j 1 build/cross/cross.toml ref --corner slow_passives_fast --out build/cross/ref_slow_passives_fast``
   * - slow_passives_fast
     - dac
     - ``dac.full_scale_ua``
     - 196.9 uA
     - dac_full_scale, at least 90 and at most 210 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml dac --corner slow_passives_fast --samples 0 --out build/cross/dac_slow_passives_fast``
   * - slow_passives_fast
     - dac
     - ``dac.supply_ua``
     - 149.3 uA
     - bias_supply, at most 600 uA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml dac --corner slow_passives_fast --samples 0 --out build/cross/dac_slow_passives_fast``
   * - slow_passives_fast
     - input
     - ``input.input_ma``
     - 5.53 mA
     - input_current, at least 5 and at most 7 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml input --corner slow_passives_fast --out build/cross/input_slow_passives_fast``
   * - slow_passives_fast
     - input
     - ``input.s11_low_db``
     - -8.79 dB
     - input_match_low, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml input --corner slow_passives_fast --out build/cross/input_slow_passives_fast``
   * - slow_passives_fast
     - input
     - ``input.s11_high_db``
     - -7.73 dB
     - input_match_high, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml input --corner slow_passives_fast --out build/cross/input_slow_passives_fast``
   * - slow_passives_fast
     - second
     - ``second.second_low_ma``
     - 2.66 mA
     - second_current_low, at least 2.3 and at most 3.5 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml second --corner slow_passives_fast --out build/cross/second_slow_passives_fast``
   * - slow_passives_fast
     - second
     - ``second.second_high_ma``
     - 5.95 mA
     - second_current_high, at least 5.2 and at most 7.2 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml second --corner slow_passives_fast --out build/cross/second_slow_passives_fast``
   * - slow_passives_fast
     - second
     - ``second.second_gain_db``
     - 2.19 dB
     - second_gain, at least 6 dB
     - missed
     - ``signoff sim -j 1 build/cross/cross.toml second --corner slow_passives_fast --out build/cross/second_slow_passives_fast``
   * - slow_passives_fast
     - buffer
     - ``buffer.buffer_ma``
     - 8.21 mA
     - buffer_current, at least 5 and at most 12 mA
     - met
     - ``signoff sim -j 1 build/cross/cross.toml buffer --corner slow_passives_fast --out build/cross/buffer_slow_passives_fast``
   * - slow_passives_fast
     - buffer
     - ``buffer.buffer_gain_db``
     - -5.78 dB
     - buffer_gain, at least -6 and at most 0 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml buffer --corner slow_passives_fast --out build/cross/buffer_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.s21_low_db``
     - 13.18 dB
     - s21_low, at least 13 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.s21_high_db``
     - 10.84 dB
     - s21_high, at least 13 dB
     - missed
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.imbalance_db``
     - 2.34 dB
     - imbalance, at most 2 dB
     - missed
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.rejection_db``
     - 20.01 dB
     - rejection, at least 15 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.nf_low_db``
     - 3.66 dB
     - nf_low, at most 5.5 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.nf_high_db``
     - 4.89 dB
     - nf_high, at most 5.5 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.s11_low_db``
     - -9.66 dB
     - s11_low, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.s11_high_db``
     - -8.17 dB
     - s11_high, at most -7 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.mu_min``
     - 1.015
     - stability, at least 1
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.s21_low_db``
     - 13.18 dB
     - stretch_s21_low, at least 15 dB (stretch, tt row)
     - missed
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.s21_high_db``
     - 10.84 dB
     - stretch_s21_high, at least 15 dB (stretch, tt row)
     - missed
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.rejection_db``
     - 20.01 dB
     - stretch_rejection, at least 25 dB (stretch, tt row)
     - missed
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.rejection_30ghz_db``
     - 11.34 dB
     - rejection_30ghz, at least 15 dB (stretch)
     - missed
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - rf
     - ``rf.null_code``
     - 7
     - null_inside_span, at least 1 and at most 14
     - met
     - ``signoff sim -j 1 build/cross/cross.toml rf --corner slow_passives_fast --out build/cross/rf_slow_passives_fast``
   * - slow_passives_fast
     - tran
     - ``tran.error_db``
     - 0.11 dB
     - function_typical, at most 1 dB (tt row)
     - met
     - ``signoff sim -j 1 build/cross/cross.toml tran --corner slow_passives_fast --out build/cross/tran_slow_passives_fast``
   * - slow_passives_fast
     - tran
     - ``tran.error_db``
     - 0.11 dB
     - function, at most 1 dB
     - met
     - ``signoff sim -j 1 build/cross/cross.toml tran --corner slow_passives_fast --out build/cross/tran_slow_passives_fast``

Follower headroom crossing
--------------------------

The design review found the follower clipping on the 30 GHz blocker at fast
transistors with res wcs and cap bcs, where the reference current is lowest.
That crossing was run once more for ``tran`` on the drawn blocks after the
follower was resized. The error is 0.17 dB at the picked code 6, against
1 dB. S21 is 21.14 and 20.90 dB there. The bench printed these gains against
the source EMF at the time, 6.02 dB lower (15.12 and 14.88 dB), and now
prints S21. Add the crossing to ``build/cross/cross.toml``:

.. code-block:: toml

   # Fast transistors with slow resistors and fast MIM capacitors
   [[corner]]
   name = "fast_res_slow_cap_fast"
   process = "ff"
   vdd = 1.6
   temp = -20
   hbt = "bcs"
   res = "wcs"
   cap = "bcs"

and run:

.. code-block:: sh

   signoff sim -j 1 build/cross/cross.toml tran --corner fast_res_slow_cap_fast --out build/cross/tran_fast_res_slow_cap_fast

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
