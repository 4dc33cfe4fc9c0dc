Design review
=============

The plan was reviewed twice before the first circuit was drawn. Each finding
below gives the failing case, how serious it is, what the design does about it
and the run that covers it. The benches named are those of
``signoff/divnotch.toml``, run by ``make check`` at the four corners.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Headroom at ss_cold and code 15. At 0.5 mA per emitter VBE is about
       0.90 V, so the lower device of a cascode with its base at 1.4 V sits at
       VBC = 0.40 V before any feed or coil drop.
     - serious
     - Every stacked HBT stays at or under 0.3 mA per emitter at its highest
       current (Q1 and Q2 20 units, Q3 and Q4 24 units). Cascode bases are fed
       through 81 ohm of rppd. No resistor carries stage 2's current.
     - ``startup`` (row headroom) at every corner
   * - 2
     - Breakdown of Q2 at ff_cold with every input at -10 dBm. Resting at
       VCE = VBE, the compressed tank at X would take it near 1.8 V.
     - blocking
     - L1 returns to ``vl``, held about 0.26 V below VCC by a 45 ohm rppd and
       a 3 pF MIM, so Q2 rests near 0.6 V.
     - ``stress`` (row breakdown_ce) at every corner
   * - 3
     - Breakdown of Q5 at ff_cold. With the follower cut off in overdrive
       its VCE reaches 1.41 V whatever the drive.
     - serious
     - The collector is fed through a 15 ohm rppd bypassed by 2 pF.
     - ``stress`` at every corner
   * - 4
     - Buffer current set by code and corner when Q5 is DC-coupled to Z.
     - serious
     - RL sits across L4, so Z carries no code-dependent drop. Q5 is
       AC-coupled from Z and biased by a replica fed from the reference.
     - ``buffer`` block bench (buffer_ma) and ``rf`` at every corner
   * - 5
     - The code detunes the passbands through Q3's diffusion capacitance.
     - serious
     - Superseded by case 1 of the second review, which moves the code onto
       Q3's current. CM2 (400 fF) in series with Q3's input keeps the change
       at X small, and the trim procedure only accepts codes whose imbalance
       is within 2 dB.
     - ``rf`` writes S21 against code at every corner (``rf_codes.csv``),
       row imbalance
   * - 6
     - Gain at ss_hot falls about 7 dB from typical.
     - serious
     - About 21 dB in both bands at typical, and a reference whose current
       rises with temperature.
     - ``rf`` at ss_hot (rows s21_low, s21_high)
   * - 7
     - mu cannot show the C2 loop stable, because a sweep of a circuit with
       a right-half-plane pole still gives finite S-parameters.
     - serious
     - The ``kick`` bench puts a 2 ps pulse in at every code and corner.
     - ``kick`` (row loop_stability)
   * - 8
     - A stuck or dead DAC bit gave a step of exactly 0 and passed min = 0.
     - serious
     - The figure is the smallest step in end-point LSBs with min 0.5.
     - ``dac`` with 30 samples (row dac_monotonic), fault ``dac_half_msb``
   * - 9
     - Relative figures passed a dead amplifier.
     - serious
     - ``tran`` exits non-zero when either tone's AC gain is below 0 dB.
       ``startup`` forces its reference state by nodeset and prints the
       start-up leg's settled current. Every command bench also fails when
       the operating supply current at a code is under 5 mA.
     - ``tran``, ``startup``, ``rf``
   * - 10
     - ``lna_second`` had no port between RL and the coil L4.
     - minor
     - RL sits inside ``lna_second`` from z to vcc, across L4.
     - netlist of ``lna_second``
   * - 11
     - A trim qualifier that reads S21 at 24.5 GHz alone could pick
       13.4/11.6 dB over 13.8/13.1 dB.
     - minor
     - The qualifier is the smaller of the two band-centre gains.
     - ``tests/test_trim.py`` with its case in ``tests/cases/``

Second review
-------------

Every case of the second review held for the plan, and the design now differs
from the plan in these three places.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan's trim sets gm4 only. At the cancellation null node Y carries
       no signal, so Q4's output current is zero whatever gm4 is, and a gm3
       that is off at a corner leaves the same residual at all 16 codes.
     - serious
     - The DAC current is added at stage 2's mirror input, so the code sets
       the current that Q3 and Q4 share and moves gm3 through the null.
     - ``rf`` at every corner (rejection against code in ``rf_codes.csv``),
       project row null_inside_span
   * - S2
     - A DAC that sources into Y takes current from Q4 and turns it off at
       code 9 and above.
     - blocking
     - No DAC current reaches Y. The DAC sources into the mirror input,
       where current adds.
     - ``second`` block bench (second_low_ma, second_high_ma), ``startup``
       at code 15
   * - S3
     - The kick ratio passes a weakly excited mode that grows, because the
       first window is dominated by the passband ringing.
     - serious
     - Each code runs 3 ns after the kick, and a second figure compares the
       last 0.2 ns with 0.8 to 1.0 ns above a 10 uV floor.
     - ``kick`` (project row loop_growth), ``tests/test_kick.py``

Review of the first cut
-----------------------

The first cut was reviewed once more after it landed, with its netlists,
benches, measurement code and a whole sign-off run. These are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The passband peaks sat at 22.0 and 38.0 GHz at tt, so the band
       centres lay on the inner slopes and the MIM corner moved their gains
       in opposite directions. The imbalance was 5.1 dB at ff_cold and
       3.3 dB at ss_cold, and no code could reach it.
     - serious
     - The load was re-centred on the drawn blocks (L1 72 pH, L2 350 pH
       with its drawn strap, L3 72 pH, C2 62 fF, CM2 189 fF, L4 250 pH with
       its strap), so the corner spread falls on both bands alike. The
       imbalance is at most 1.42 dB (ss_hot). Where the transistor and MIM
       corners pull apart it still misses (``signoff/pending``).
     - ``rf`` (row imbalance) at every corner, and the crossings with the
       capacitance corner against the transistor corner
   * - 13
     - With every input at -10 dBm, Q4's collector-emitter voltage peaked
       at 2.38 V at ff_cold and 1.98 V at tt, against 1.4 V.
     - blocking
     - L4 returns to vz, held below vcc by RZ and CZ, and Q4's base line is
       fed through 20 ohm. After three recorded attempts and the load's
       re-centring on the drawn blocks, Q4 peaks at 1.49 V at ff_cold and
       Q2 at 1.45 V. The row stays open (``doc/failures.rst``,
       collector-emitter voltage at full swing).
     - ``stress`` (row breakdown_ce), which also prints Q5's own peak
   * - 14
     - The follower clipped on the 30 GHz blocker at ff transistors with
       res wcs and cap bcs, where the reference current is lowest, and the
       ``tran`` error was 1.50 dB.
     - serious
     - RRER went from 1.25 to 1.9 kohm, which lifts Q5's emitter to
       0.25 V and its current to 10.2 mA at tt, so Q5 can pull rf_out down
       by the whole envelope at that crossing. RC5 went from 15 to 36 ohm to
       hold Q5's own peak collector-emitter voltage at 1.29 V.
     - ``tran`` at every corner, and once at the crossing (0.17 dB,
       ``doc/crossings.rst``)
   * - 15
     - The kick bench passed an unbiased amplifier, because the kick still
       rings out through junction capacitance.
     - serious
     - ``kick`` prints the operating supply current at every code before
       the kick, and the project row kick_biased holds the lowest to 5 mA.
     - ``kick`` (row kick_biased)
   * - 16
     - The rejection row takes the lowest point anywhere between the bands,
       so it cannot see a notch that has moved off the 30 GHz blocker.
     - serious
     - ``rf`` also prints the weaker band-centre gain less S21 at 30 GHz,
       held by the project stretch row rejection_30ghz. The locked row keeps
       its definition and the trim procedure is unchanged.
     - ``rf`` (row rejection_30ghz), ``tests/test_bands.py``
   * - 17
     - Capacitance-only extraction cannot see the inductance of long device
       rows, and 24 cells in a row carry about 50 pH against LE2 = 20 pH.
     - serious
     - Q1 to Q4 are drawn as centre-fed arrays of 4 by 5 and 4 by 6 cells.
       The remaining paths were estimated as microstrip over the substrate
       and are explicit elements in the top level, taken off the coils they
       sit in series with (base and emitter of Q1, emitter of Q3, the fb
       and z straps).
     - the extracted ``rf`` and ``kick`` runs

Review of the release
---------------------

The release (every block drawn, the model and the datasheet) was reviewed
after it landed, by reading the netlists, benches, model and layout script,
by running ``stress`` at ff_cold and reading its waveforms, by trying the
project on a fresh clone, and by a whole sign-off run in a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - With every input at -10 dBm, the peaks of ``stress`` at ff_cold fell
       in the first 65 ps (Q4 1.49 V, Q2 1.46 V), while the tanks at X and Z
       rang up and before vl and vz sagged.
     - serious
     - The abrupt start stays. CZ went from 2.4 to 0.95 pF, so that vz
       drops within the first cycles, and RVL from 45 to 56 ohm, so that X
       rests 60 mV lower. L4 and CM2 were re-centred afterwards (250 pH,
       202 fF). The worst peak is given in the datasheet's results.
     - ``stress`` (row breakdown_ce) at every corner, ``doc/failures.rst``
       (collector-emitter voltage at the operating codes)
   * - 19
     - ``stress`` tied every trim pin to vcc and judged code 15 alone, while
       at code 2, the code that the trim picks at ff_cold, Q4 reached
       1.54 V.
     - blocking
     - ``stress`` trims afresh and judges the picked code and code 0, where
       a sweep of all 16 codes at ff_cold puts the highest peak. Each code
       runs in 2 ns envelope windows until the last peak agrees with the one
       before within 10 mV, at most six windows, and the bench names the
       device and code of the worst peak.
     - ``stress``, ``tests/test_stress.py``, ``make records`` (Stress
       against code)
   * - 20
     - Q2 peaked at 1.46 V, and none of the three recorded attempts touched
       stage 1. They had run on an earlier state of the design.
     - blocking
     - New attempts on the present design, judged by the new bench at
       every corner. The first met the row with every other row held.
     - ``stress``, ``doc/failures.rst``
   * - 21
     - The model's stop band was the bottom of the notch, fitted with four
       parameters at four codes. It put a 30 GHz blocker about 32 dB lower
       than the transistors at ss_cold and ss_hot.
     - serious
     - The notch branch is a series R, L and C at Y in the model's
       equations, which give S21 at 30 GHz and at the bottom of the notch.
       The fit uses six codes and the other ten are compared. The project
       row model_blocker holds the model's 30 GHz rejection within 2 dB of
       the transistors' below 30 dB, and at 30 dB or more above it.
     - ``model`` (rows model_agreement, model_rejection, model_blocker),
       ``tests/test_model.py``
   * - 22
     - ``make`` on a fresh clone stopped because the typical target built
       the netlists but not the layout that the benches extract.
     - serious
     - The typical target builds the layout first. The README states its
       run time.
     - a fresh clone, with ``make``
   * - 23
     - The cascode-base feeds to CCB1 and CCB2 carried no wiring
       inductance, which could make the common-base input resistance
       negative above 100 GHz.
     - serious if confirmed
     - Confirmed. The base bars of Q2 and Q4 end at ports of their own
       (b2, b4) apart from the decoupling nodes (cb1, cb2), and the top
       level joins them through 8 and 10 pH, estimated as microstrip over
       the substrate. With them the kick at ff_cold rang at 168 GHz and
       grew (decay ratio up to 6.8), set by Q4's base line. A series RC from
       Q4's bars to ground (RSNUB 28 ohm, CSNUB 0.2 pF) damps it and leaves
       the bands alone, also with 15 pH on both lines
       (``doc/failures.rst``).
     - ``kick`` (rows loop_stability, loop_growth), ``rf`` (row stability)
   * - 24
     - The notch follows the MIM corner alone, so at ss_hot the 30 GHz
       blocker sees about 12 dB of rejection, and at the crossings no depth
       code balances the bands.
     - serious
     - A notch-frequency trim, not built yet. The project stretch row
       rejection_30ghz and the crossing rows stay in ``signoff/pending``.
     - ``rf`` (row rejection_30ghz), ``doc/crossings.rst``
   * - 25
     - The output is not matched (S22 about -2 dB at tt), and no document
       said so.
     - minor
     - ``rf`` prints S22 and S12 at both band centres, and the datasheet
       gives them for every corner with the supply current.
     - ``rf``, ``doc/interface.rst``
   * - 26
     - The five blocks are drawn apart, so the wiring between them is
       estimated, not extracted.
     - minor
     - None yet. The assembled core is later work.
     - none
   * - 27
     - ``doc/crossings.rst`` named a machine path, ``tran`` printed gains
       against the source EMF without saying so, and the README and the
       results rounded differently and named no revision.
     - minor
     - Paths are relative to the project, ``tran`` prints S21, and one
       script rounds both tables and names the revision and run.
     - ``tests/test_results.py``, ``tests/test_bench_figures.py``

Review of the repairs
---------------------

The release repairs were reviewed after they landed, with a clean-clone CI
run, a fresh-clone ``make``, the stress logs at ff_cold, the job spans of
the CI run, ``rf`` at corners outside the locked set, and ``kick`` at
ff_cold with a 0.5 nH supply bond wire (stable, decay 0.0026).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - At slow transistors with bcs passives (1.4 V, 85 C) code 5 had no
       operating point, also simulated alone, and other crossings lost other
       codes the same way, each time in the first unit of the Q1 array at
       85 C.
     - high
     - The plain Newton iterations never converged from ngspice's own
       start, where every thermal node sits at zero rise, so every
       operating point rested on gmin stepping, which failed at that code.
       The benches now set the bias nodes and every HBT thermal node near
       their operating values, and Newton converges at once at every code of
       the locked corners. Every code solves at every crossing and grid
       corner, three of them through gmin stepping at one code. The cause
       and the runs are in ``doc/failures.rst``.
     - every code-sweeping bench at the four corners, ``doc/crossings.rst``
   * - 34
     - With no qualifying code, the fallback took the smallest imbalance
       whatever the gain, and picked 11.4 / 9.5 dB where another code gave
       16.3 / 13.6 dB with 49 dB of rejection.
     - high
     - The fallback keeps both gains at 13 dB first, then 15 dB of
       rejection, then takes the smallest imbalance, and where no code has
       the gain in both bands, the highest lower band-centre gain.
     - ``tests/test_trim.py`` (a tilted table, rows in both orders)
   * - 35
     - The locked corners pair slow HBTs with worst-case MIM, which lowers
       the passband peaks and hides a tilt of 1.8 to 3.2 dB at typical MIM.
     - high
     - The crossings cover each HBT corner with each MIM corner. The tilt
       trim is the planned remedy, and the grid rows that miss stand in
       ``signoff/pending`` until it exists.
     - ``doc/crossings.rst`` (grid)
   * - 36
     - CI took 188 CPU-minutes on a clean clone, so two cores would need
       well over 95 minutes.
     - high
     - Each bench runs once per corner (the block rows moved into each
       block's own configuration), the half-MSB fault fails the DAC's own
       short bench, the benches start every operating point near the bias,
       and the command benches merge the parallel fingers of each extracted
       MOS into one instance, which is exact without mismatch and takes
       most of each time step off. No code, corner, sample, frequency point
       or stimulus left any row.
     - the timed ``.ci/run`` (README)
   * - 37
     - The repairs cost margin: S21 at 36.5 GHz at ss_hot is 13.4 dB and
       the 30 GHz rejection there 9.3 dB.
     - medium
     - None in this change. The notch-frequency and tilt trims are the
       remedies.
     - ``rf``
   * - 38
     - The committed model parameter files named a revision with local
       changes.
     - low
     - They are written from a sign-off run on a clean clone of a committed
       revision, which they name.
     - ``model/params/*.params``

Review of the plan change for robustness
----------------------------------------

One reviewer read the changed sections of the plan (operating point,
independent corners, CPU time and the trim's fallback), by reading only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - With a frequency bank, DRC of six blocks, more kick runs, mu at
       three frequency codes and a two-step trim in every bench add up to
       156 CPU-minutes or more.
     - blocking
     - The budget counts the banks before they land. Measured here, DRC
       takes under a CPU-minute a block, and the largest costs are the
       mismatch samples of the ``dac`` deck and the transients of ``kick``
       and ``stress``. Committed codes per corner, with ``rf`` failing where
       its pick differs, stay available for the banks.
     - the timed ``.ci/run``
   * - 40
     - Seven even steps over 28.3 to 31.7 GHz leave up to 0.39 GHz against
       the 0.3 GHz of notch_centred.
     - high
     - Part of the notch-frequency trim, not built yet.
     - ``signoff/pending`` (lna_notch, notch_centred)
   * - 41
     - The gain-first fallback alone can still take a code far from the
       null, and a neighbouring frequency code can move the notch off
       30 GHz to save a little imbalance.
     - high
     - The fallback ranks gain, then 15 dB of rejection, then imbalance.
       The rule on neighbouring frequency codes comes with that trim.
     - ``tests/test_trim.py``
   * - 42
     - A transient operating point after failed homotopies can leave the
       reference or the DAC off while the supply current passes its floor.
     - high
     - Every bench that sweeps codes checks each code's stage-2 current
       against 24 x (2 + 0.2 x code) times the reference's core current,
       read across RCORE and scaled by a resistor of the same size, within
       0.85 to 1.15, and fails naming the code.
     - ``tests/test_bias.py``, ``tests/test_benches.py``
   * - 43
     - The grid crossings ran ``rf`` alone, and mu passes with a
       right-half-plane pole.
     - high
     - ``kick`` runs at the picked code at the grid's fast-HBT and
       typical-HBT corners.
     - ``doc/crossings.rst``

Review of the plan change for the band tilt
-------------------------------------------

Trials on the extracted netlists of the release repairs, with one element
changed in a copy, showed that centring the notch alone breaks the balance,
because at ss_hot and ff_cold the balance rests on the notch sitting off
30 GHz. One reviewer read the new section of the plan (band tilt) against the
budgets, by reading only. The findings were then taken up with the tilt bank
``lna_tilt``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - Centring the notch alone opens the imbalance to 4.11 dB at ss_hot and
       3.63 dB at ff_cold.
     - blocking for the frequency trim
     - A tilt bank on the tank at Z with pins ttrim2..ttrim0, and a two-step
       trim (the tilt code with the smallest imbalance at depth code 8, then
       the depth procedure). The frequency trim will come on top of it. With
       the notch centred by hand, the present bank still leaves 3.09 dB at
       ss_hot, so its span must be sized again with the notch bank.
     - ``doc/failures.rst`` (band balance where the HBT and MIM corners
       part), ``tests/test_trim.py``
   * - 45
     - A bank of the notch bank's unit hangs 121 to 171 fF on Z, and S21 at
       36.5 GHz at ss_hot falls to about 9 to 11 dB.
     - blocking
     - The tilt unit is its own: a 17 fF MIM over a 22 um thick-oxide
       switch, with about 38 fF on Z when every unit is off. RL goes from 82
       to 130 ohm to pay for the bank's loss, and L4 from 250 to 185 pH so
       that the middle code balances tt. S21 at ss_hot stays above 13 dB,
       and the breakdown rows hold under full drive. Once drawn, the unit
       grew to a 24 fF MIM, L4 went to 160 pH and RL to 164 ohm (finding 49,
       ``doc/failures.rst``).
     - ``rf`` and ``stress`` at every locked corner
   * - 46
     - The span needed is a ratio of 1.25 to 1.47 of the capacitance at Z,
       and the notch bank's unit gives at most 1.19.
     - blocking
     - The trials sized the bank by its effect on the balance at every locked
       and grid corner rather than by a ratio alone. The bank's own bench
       gives its capacitance at 30 GHz at each code (on its schematic), with rows on its step,
       span and Q: from 30 fF at code 0 to 96 fF at code 7 at tt (a ratio of
       3.3, and 2.7 at ss_hot), with a Q of 2.5 at code 7 (1.8 at ss_hot).
       Measured against the plan's definition, from ss_hot at code 0 to
       ff_cold at code 7, the bank does not reach the span that a centred
       notch needs (finding 44). The drawn bank of 24 fF units gives 61 to
       124 fF at tt on its extracted layout (a ratio of 2.03, and 1.69 at
       ss_hot).
     - ``benches/tilt.sp`` in ``signoff/lna_tilt.toml``
   * - 47
     - mu and the kick at every depth code at five pairs of the other codes
       are 80 runs a corner, over the CPU budget.
     - blocking as written
     - CI takes mu and the kick at every depth code at the picked tilt code
       and at depth codes 0 and 15 at tilt codes 0 and 7 (20 runs a corner).
       Every bench runs the two-step trim afresh, 24 sweeps, and no codes are
       committed.
     - the timed ``.ci/run``
   * - 48
     - Row 6 asks for mu at every trim code.
     - high
     - ``make records`` takes mu at all 128 code pairs and the kick at depth
       codes 0 and 15 over all eight tilt codes, once per locked corner. CI's
       runs rest on that record.
     - ``doc/records.rst``

Review of the tilt trim's landing
---------------------------------

One reviewer read the clean-clone CI of the tilt trim, signoff's table, the
schematics of ``lna_tilt`` and the top level, the kick and stress logs, and
``rf``, ``stress`` and ``kick`` at eight crossings that the project does not
run. The findings were taken up when the bank was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - With ``lna_tilt`` simulated from its schematic, signoff's table
       marks every row of the amplifier "met on the schematic", although
       the other five blocks are extracted.
     - high
     - ``lna_tilt`` is drawn by ``layout/lna_tilt.tcl`` and has its layout
       key in ``signoff/divnotch.toml``, so every bench simulates the
       extracted bank. Every later block lands drawn. ``doc/results.py``,
       ``doc/plots.py`` and ``measure/model.py`` refuse a run that holds
       any block from its schematic.
     - signoff's table of ``signoff/divnotch.toml``, ``tests/test_results.py``,
       ``tests/test_model.py``
   * - 50
     - The holding resistors RG and RH of ``lna_tilt`` are rhigh, and the
       specification makes the resistors rppd.
     - medium
     - rppd of 0.5 x 20 um (10.3 kohm) in the schematic and the layout. That
       is 95 times the reactance of the MSB's four off gates at 30 GHz, and
       a longer RH adds more substrate capacitance on the drain than it
       gains in Q.
     - LVS of ``lna_tilt``
   * - 51
     - The tilt bank's span is used up. ss_hot picks tilt code 0, crossings
       pick code 0 or 7 with 1.86 to 1.91 dB of imbalance, and with the
       notch centred at ss_hot code 0 leaves 3.09 dB.
     - high, blocking for the frequency trim
     - Not fixed yet. Drawing the bank made it worse before it was
       re-centred (``doc/failures.rst``, tilt bank once drawn), and the
       drawn bank again picks code 0 and 7 at the ends of the grid. The
       bank is resized with the notch-frequency trim, with the project row
       tilt_inside_span.
     - ``signoff/pending`` (lna_notch and its rows), ``doc/crossings.rst``
   * - 52
     - The model has no tilt-code input and fits only at the picked tilt
       code, so its ports differ from the IP's.
     - medium
     - Not fixed yet. The model gains the tilt and frequency codes with the
       notch-frequency trim.
     - ``signoff/pending`` (lna_notch)
   * - 53
     - crossing_second_gain (4.47 dB against 6 dB) and
       crossing_buffer_current (11.82 mA against 11.5 mA) stand in the
       pending list with no attempt recorded.
     - medium
     - Three attempts on each. RRER from 1.94 to 1.84 kohm holds the
       follower current at 7.9 to 11.2 mA over the locked corners and the
       crossings, and that row came off the list. No attempt on the stage-2
       gain kept the amplifier's balance at that crossing. With the drawn
       bank the stage gives 3.02 dB there and 4.61 dB at fast_hot_low, and
       the row stays listed with both figures.
     - ``doc/failures.rst``, ``python3 doc/crossings.py``
   * - 54
     - At fast HBTs and transistors with wcs MIM, bcs resistors, 1.4 V and
       -20 C, Q3 peaks at 1.351 V under full drive at depth code 0 and tilt
       code 7, above ff_cold's 1.32 V, and the grid runs no stress bench.
     - medium
     - ``doc/crossings.py`` runs ``stress`` at the grid's fast-HBT corners and
       at that corner, at the picked code pair and depth codes 0 and 2. That
       corner gives 1.35 V, but fast_cold_mim_wcs (1.6 V, wcs MIM) gives
       1.51 V, and 1.48 V before the bank was drawn. With the clamp on Y
       redrawn (row 56) it gives 1.38 V and is no longer listed.
     - ``doc/crossing_results.rst``

Review of the datasheet's conditions
------------------------------------

The datasheet was read against the specification's rows as a user would
read it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 55
     - No retrim after a temperature change, tone levels or supply
       decoupling were given, and a user guessing otherwise misses the
       13 dB, imbalance, transient or mu row.
     - medium
     - Each condition is stated where it applies.
     - ``doc/datasheet.rst``

Review after the clamps
-----------------------

``python3 doc/crossings.py`` was run with a slow crossing at 1.6 V and 85 C
added, and the datasheet was read against the stress bench's step record.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 56
     - The diode QC3 conducted 0.67 mA at rest at slow parts, 1.6 V and
       85 C, and ``rf`` stopped on a stage-2 current 1.33 times the mirrors'.
     - medium
     - QC3 became a two-unit VBE multiplier at 1.3 VBE; QC2 was removed.
     - crossing slow_hot_high
   * - 57
     - The datasheet stated the breakdown margin at -10 dBm per tone without
       saying that the stress peak has not converged with the time step.
     - medium
     - The margin is stated as not shown, with the peak at both steps.
     - ``doc/datasheet.rst``, ``signoff/pending``
