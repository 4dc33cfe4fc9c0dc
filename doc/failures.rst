Design failures
===============

Each entry gives what failed, its cause and the fix. Runs are on the schematic
unless stated. The first three come from exploration runs of the RF blocks
with ideal bias currents, a scratch bench that is not kept in the project.

Passbands pushed apart by the notch return
   The first cut sized L1, L2, L3 and C2 from the open-load pole and zero
   equations for C1 = 160 fF. With C2 returned to Y the passband peaks sat at
   21.75 and 40.5 GHz, not at the band centres, because the loop through C2
   and Y moves the poles and the open-load equations leave it out. The coils
   and C2 were re-centred by simulation of the whole amplifier (L1 75 pH,
   L2 200 pH, L3 98 pH, C2 107 fF).

Input match at 24.5 GHz
   S11 was -6.4 dB at 24.5 GHz in the first cut (LB 150 pH, CIN 600 fF)
   against -9.9 dB at 36.5 GHz, so the input resonance sat too high. LB is
   now 270 pH and CIN 850 fF, which gives -11.6 and -15.8 dB (``rf``, tt).

Out-of-band peak after moving to kit devices
   Replacing ideal capacitors and resistors by cap_cmim and rppd moved the
   low passband peak to 20.5 GHz at 26.5 dB. The cause was not separated
   further. The load and L4 were re-centred with the kit devices in place.

Operating point at some trim codes
   With the reference and DAC as transistors, ngspice's operating point
   failed at codes 3 and 5 at tt with 'Timestep too small' in Q1, after the
   HBT self-heating network passed a NaN to its temperature limiter. A shunt
   of 1 Tohm from every node to ground cured tt, but the kick bench still
   failed at codes 13 and 14 at ss_hot. A sweep of all 16 codes at the four
   corners found no failure with 100 Gohm (``rshunt=1e11`` in the sign-off
   options), which adds 10 pA per volt, far below any bias current here.

Cancellation null outside the trim span
   With 150 uA of fixed current into stage 2's mirror, the highest rejection
   at ff_cold came at code 0, so the null may have lain below the span. The
   fixed current is now 100 uA, and the null falls at codes 7, 10, 13 and 2
   at tt, ss_cold, ss_hot and ff_cold (``rf`` bench, schematic). The project
   row ``null_inside_span`` keeps it there.

Transient gain at ff_cold
   With 150 uA of fixed current into stage 2's mirror, the 36.5 GHz tone's
   transient gain at ff_cold fell 1.10 dB below its AC gain (row function,
   limit 1 dB). The notch sits at 32.4 GHz there and S21 at 30 GHz is
   13.7 dB, against 2.1 dB at tt. With 100 uA the error is 0.80 dB at the
   same code. Compression of the output stage by the 30 GHz blocker is the
   likely cause, and it is not yet isolated.

Trim DAC joined to stage 2 by a second port
   ``lna_second`` first had separate ``itrim`` and ``ibias`` ports on one net.
   xschem netlists the second pin of a net as an unconnected port, so the DAC
   current went nowhere (2.78 mA in Q3 where 6.2 mA was expected). The block
   now has the single mirror input ``ibias``, and the top level joins the
   reference output and the DAC there.

Reference half started at ss_cold
   With a stronger detector the start-up leg released before the core had
   reached its operating point. MDETECT is now long and weak (0.12 % of MN1),
   so the kick holds until the core carries tens of uA.

Start-up leg latched on at ff_cold
   MDETECT shared its source resistor with the kick current, so the kick held
   the detector's source up and the leg never turned off. MKICK now has its
   own rppd.

Start-up current read across two supply nodes
   A sense resistor on the supply side gave a few microvolts between two
   1.5 V nodes, which could read negative. Both sense resistors now return to
   ground.

DAC bench run time
   With 30 or more 10 uA output units the dac bench took 6.8 s a sample.
   The reference outputs are now 50 uA units, 13 devices in all.

HBT self-heating in long bench transients
   The VBIC model stopped long block-bench transients with 'Timestep too
   small' after a long time step. The stand-in mirror diodes of the ``ref``
   and ``dac`` benches run with ``selft=0`` and those decks use gear
   integration.

DAC switch edges at ff_cold
   One mismatch sample stopped with 'Timestep too small' at ``iref`` on a
   code edge. The DAC inverters now have 2 um channels, which slows the
   switch edges, and 30 seeds run clean.

Passband peaks off the band centres
   With L1 75 pH, L2 200 pH, L3 98 pH and C2 108 fF the passband peaks sat at
   22.1 and 38.0 GHz at tt, so both band centres lay on the inner slopes and
   the MIM corner moved their gains in opposite directions. The imbalance at
   the picked code was 5.12 dB at ff_cold and 3.30 dB at ss_cold (``rf``,
   schematic). A longer notch coil with a smaller capacitor at the same
   resonance (L2 350 pH, C2 62 fF) narrows the spacing of the peaks, and a
   smaller CM2 (139 fF) puts the null back inside the trim span. L4 at
   250 pH then levels the tilt that stage 2 adds.

Drawn input stage moved the high passband
   The extracted ``lna_input`` put about 50 fF more on X (the x strap and the
   Q2 collector rows beside casc1 and cb1). The high peak fell from 37.5 to
   35.9 GHz at tt, and at ss_hot the high band lost 3.2 dB, so no code
   qualified and the imbalance was 3.3 dB (``rf`` with the drawn input stage,
   ss_hot). L3 is now 78 pH and L1 72 pH, which restores the peaks at
   24.8 and 37.2 GHz.

Drawn stage 2 moved the null out of the span
   The extracted ``lna_second`` carries about 30 fF of wiring on b3 and 70 fF
   on y, so less of X reaches Q3 and the cancellation needs more current. The
   nulls moved up by about three codes, to 10 at tt and 15 at ss_cold, and
   the project row null_inside_span missed (``rf`` with every block drawn).
   CM2 is now 189 fF and L3 72 pH, and the nulls fall at codes 2, 7, 11 and
   14 at ff_cold, tt, ss_cold and ss_hot.

Collector-emitter voltage at full swing
   With every input at -10 dBm, Q4 reached 2.38 V at ff_cold and 1.98 V at
   tt against 1.4 V in the first cut. Under that drive the cancellation at Y
   breaks down, and the 30 GHz current of the notch branch flows through Q4
   into the tank at Z, whose average current rose about threefold. Three
   attempts were recorded, each with ``signoff sim`` of ``stress`` at
   ff_cold and tt on one copy of the design with the input stage, buffer,
   reference and DAC drawn and stage 2 as a schematic. The worst device is
   named.

   1. L4 returned to vz, held 0.07 to 0.16 V under vcc by RZ (27 ohm) and
      CZ (2.4 pF), with RL across L4, and the cascode base of Q4 fed through
      20 ohm instead of 82 ohm. Result: 1.55 V at ff_cold and 1.51 V at tt,
      both in Q3. Kept.
   2. As 1, with RL lowered from 82 to 55 ohm, which costs about 2.3 dB of
      gain. Result: 1.57 V at ff_cold and 1.52 V at tt, both in Q3. Not kept.
   3. As 1, with Q3's base fed through 10 kohm (RB2) and the mirror diode
      through 240 kohm, to hold stage 2's average current under drive.
      Result: 1.83 V at ff_cold and 1.64 V at tt, both in Q3. Not kept.

   Once Q4's swing was limited, Q3 became the worst device in these runs.
   Its collector is Y, which the notch branch drives through C2, and Y rises
   towards 1.7 V whenever Q4 cuts off. A smaller stage-2 current or load
   does not reach that swing, because it is set by the 30 GHz current
   through L2 and C2, which is the cancellation the design relies on.

   With every block drawn and the load re-centred on them (CM2 189 fF,
   L3 72 pH), ``stress`` at ff_cold and code 15 gave 1.49 V in Q4, 1.45 V in
   Q2 and 1.33 V in Q3. These three attempts ran with code 15 alone on an
   earlier state of the design, so they no longer count toward the row.

Collector-emitter voltage at the operating codes
   The stress bench now judges the code that the trim procedure picks at
   each corner and codes 0 and 15, and runs each code in 2 ns envelope
   windows until the peak of the last window agrees with the one before
   within 10 mV. The drive still starts at full amplitude at t = 0. On the
   design above it gave 1.581 V at ff_cold (Q4, code 0), with 1.572 V at the
   picked code 2 and 1.495 V at code 15, all in the first window. The later
   windows settled at 1.30, 1.29 and 1.25 V (``stress``, ff_cold, extracted
   layout). The onset peak comes from the tank at Z ringing up while RZ
   and CZ (65 ps) still hold vz at rest, and from the tank at X ringing
   around vl before vl sags. Candidate changes were first screened with
   0.3 ns onset runs of the extracted netlist at ff_cold, which showed the
   cascode-base feeds (RCB1 82 to 20 ohm, Q2 1.47 to 1.44 V) to be weaker
   levers than the supply nodes of the two tanks. A clamp diode from Z to
   vz also worked but cost up to 2 dB at 36.5 GHz, and a larger RZ pushed
   Q5 up to 1.45 V.

   1. CZ from 2.4 to 0.95 pF (40 to 28 um), so that vz drops with the
      rectified current within the first cycles, RVL from 45 to 56 ohm, so
      that vl and X rest 60 mV lower, and L4 from 239 to 270 pH, which
      restores the tilt between the bands that the smaller CZ changed.
      Result (whole ``signoff run`` on a copy of the design, extracted
      layout): 1.359 V at ff_cold, 1.239 V at ss_cold, 1.128 V at ss_hot and
      1.216 V at tt, each at code 0, in Q2 except at ss_hot (Q3). Every other locked
      row holds. The cost is about 0.7 dB of gain at both band centres
      (S21 at ss_hot 15.12 / 13.33 dB, imbalance 1.79 dB), and the highest
      base-collector voltage rises to 0.345 V at ss_hot. Adopted.

   The base-line elements and the damping of Q4's base that came after it
   (the next two entries) moved L4 to 250 pH and CM2 to 202 fF. The whole
   sign-off of the final design gives the figures in the datasheet.

Null at the end of the span after the base-line elements
   With the base bars' inductance and the RC damping of Q4's base in place,
   the null at ss_hot moved from code 14 to 15, outside what the project row
   null_inside_span allows, and the bands tilted 0.5 dB further to the lower
   one there (imbalance 2.31 dB at code 14, so no code qualified without the
   damping, and 1.97 dB at code 13 with it; ``rf``, ss_hot). CM2 from 189 to
   202 fF (11.6 um square) lets more of X reach Q3, which puts the nulls one
   or two codes lower, and L4 from 270 to 250 pH lifts the upper band. On
   the extracted netlist the nulls then fall at codes 1, 6, 10 and 13
   (ff_cold, tt, ss_cold, ss_hot), and the picked code qualifies at every
   corner (S21 at ss_hot 15.1 / 13.4 dB at code 13).

Q4's base line oscillating near 170 GHz
   With the inductance of the cascode base bars carried in the top level
   (8 pH for Q2, 10 pH for Q4), the kick no longer died out at ff_cold. At
   code 0 the decay ratio was 1.06 and the growth ratio 3.9, and codes 1 to 6
   gave decay ratios of 5 to 7, with the output ringing at 168 GHz and up to
   55 mV (``kick``, ff_cold, extracted layout). tt stayed clean. Runs of code
   0 at ff_cold with one path at a time set the ringing in Q4's base line
   (10 pH alone: the base grew from the kick, while 8 pH on Q2 alone decayed
   as without it), where the bar inductance leaves the common-base input
   with a negative resistance. 5 to 25 ohm in series with CCB2 or with the
   bars damped it fully. Drawn as a 20 ohm rppd in CCB2's ground return,
   that resistance also raised the impedance from Q4's base to ground in the
   bands, so that Z reached Y through Q4's collector-base capacitance. At
   ss_hot the gain fell by about 1.4 dB, the null moved from code 14 to 11,
   no code qualified and the trim fell back to code 3 with 10.4 / 9.0 dB
   (``rf``, ss_hot). It was not kept. The bars now end in a series RC to
   ground instead, RSNUB (28 ohm) and CSNUB (0.2 pF), drawn in a column
   between CCB2's channel and the array. It is resistive near 170 GHz and
   leaves the bands alone (S21 at ss_hot within 0.03 dB of the undamped
   circuit, extracted netlist), and it damps the ringing with 15 pH on both
   lines too.

Follower clipped on the blocker
   At ff transistors with res wcs and cap bcs, where the reference current
   is lowest, the ``tran`` error was 1.34 dB against 1 dB. Q5 can pull
   rf_out down by at most its emitter voltage times 50/(RE + 50), and the
   replica set that voltage at only 0.16 V there, so Q5 cut off on the
   negative peaks of the tones and the blocker together. More units at the
   same emitter voltage gave 1.1 to 1.2 dB on the buffer alone. RRER went to
   1.9 kohm, which lifts the emitter to 0.25 V and the current to 10.2 mA at
   tt, and the error at that crossing is 0.17 dB (``tran`` with every block
   drawn, ``doc/crossings.rst``).

Follower collector-emitter voltage in overdrive
   With every input at -10 dBm, Q5 reached 1.49 V at ff_cold. In the first
   overdriven cycles its emitter fell to about 0 V while RC5 (15 ohm)
   recharged CC5 in about 30 ps and held the collector near vcc. RC5 is now
   36 ohm, and with the higher emitter voltage Q5 peaks at 1.29 V
   (``stress``, ff_cold, every block drawn).

Model without degeneration
   The first form of the model's band gain took Q3's transconductance as
   I/VT alone. Fitted at codes 0, 5, 10 and 15 to the ``rf`` table at tt
   (extracted, a scratch fit with the stage-2 current estimated from the
   supply current), it missed the transistors by up to 1.58 dB at 24.5 GHz
   and 0.90 dB at 36.5 GHz at the codes left out of the fit, because the
   band gains flatten at high current faster than I/VT allows. Each band now
   has an effective emitter degeneration, g3 = gm/(1 + gm*Re), which the fit
   finds at about 5 ohm at 24.5 GHz and 8 ohm at 36.5 GHz, and the worst
   error over all 16 codes is below 0.01 dB at every corner (``model``,
   whole sign-off run).

Stage-2 gain with 120 uA at ss_hot
   The project row second_gain asks for 6 dB from X to Z at 30 GHz with
   120 uA into stage 2's mirror. The extracted stage gives 4.11 dB at ss_hot
   after CM2 was cut to 189 fF for the null span. Three attempts were
   recorded, each on a copy of the design rebuilt with ``make netlists
   layout`` and simulated on its extracted blocks, with ``second`` at ss_hot
   and ``rf`` at the four corners (S21 given at 24.5 / 36.5 GHz).

   1. RL from 82 to 137 ohm (2.4 x 1 um). Stage 2 gives 6.32 dB, but at
      ss_hot no code qualifies (imbalance 2.46 to 3.06 dB, fallback code 1,
      S21 13.28 / 10.82 dB, rejection 13.4 dB), and ``stress`` at ff_cold
      rises to 1.63 V in Q4. Not kept.
   2. CM2 from 189 to 384 fF with the fixed stage-2 current halved to 50 uA,
      which holds the nulls at codes 3 to 11. Stage 2 gives 6.63 dB, but
      the larger CM2 loads X, S21 at ss_hot falls to 12.94 / 10.32 dB with
      2.62 dB of imbalance, and ``stress`` gives 1.61 V. Not kept.
   3. RL 137 ohm, RZ from 27 to 55 ohm and L4 from 239 to 215 pH, so that
      the load's peak moves up and Z rests lower. Stage 2 gives 6.21 dB at
      ss_hot and every locked ``rf`` row holds, with ``stress`` at 1.47 V,
      ``startup`` and ``kick`` met at the four corners. At ss_hot the
      imbalance is 1.915 dB, codes 12 to 15 exceed 2 dB, and the trim picks
      code 11 three codes below the null, so the rejection falls from 43.9 to
      31.0 dB, and the 30 GHz rejection (stretch) misses at three corners
      instead of one. It was not run at the corner crossings, where the
      slow hot crossing already leans to the lower band and this load leans
      the slow hot corners further that way (attempt 1). Not adopted.

   The row stays open with 4.11 dB. The stage gain at 120 uA rises only
   through a larger load or more of X reaching Q3, and each of these tilts
   the slow hot corners towards the lower band.

   The tilt bank removed that obstacle. RL, which carries no DC, went to
   130 ohm with the bank, because the bank's own loss and capacitance on Z
   take back what RL adds, and the tilt code now takes out the lean that
   attempt 1 gave the slow hot corners. The block's own bench places the
   bank on Z and takes the tilt code as the trim's first step does, the code
   that balances the stage's gain at 24.5 and 36.5 GHz best (``second``,
   extracted block). At ss_hot that is tilt code 0, as in the amplifier, and
   the stage gives 6.66 dB at 30 GHz, so the row is met at every locked
   corner. At the bank's middle code the tank of the stage alone sits at
   26 GHz at ss_hot and the stage gives 3.44 dB.

Imbalance at the corner crossings
   At fast transistors with wcs passives no code gives 2 dB of imbalance
   (4.36 dB), and at slow transistors with bcs passives the trim falls back
   to code 0 with 10.84 dB at 36.5 GHz (``doc/crossings.rst``). Three
   attempts were recorded on a copy of the design with ``rf`` at both
   crossings on the extracted blocks (S21 at 24.5 / 36.5 GHz, imbalance at
   the picked code).

   1. A de-Q rppd of 190 ohm across L3. It shifts both crossings toward the
      lower band by about the same amount: 2.43 dB at the fast crossing and
      4.38 dB at the slow one, with 8.37 dB at 36.5 GHz. Not kept.
   2. L1 and L3 from 72 to 60 pH and L2 from 315 to 321 pH, which keeps the
      notch and moves the upper peak away from it. The slow crossing meets
      (code 7, 13.78 / 13.28 dB, 0.50 dB), but the fast one still has
      3.10 dB. Not kept.
   3. As 2, with L4 from 239 to 330 pH. Both crossings meet, with 1.95 dB of
      imbalance at the fast one and 13.07 dB at 36.5 GHz at the slow one,
      and every locked ``rf`` row holds. The cost is 2.4 dB of gain at tt
      (17.10 / 17.57 dB), the ff_cold null on the edge of the span
      (code 1), S11 of -7.95 dB at ss_hot, stage-2 gain of 3.54 dB at
      ss_hot, and the 30 GHz rejection (stretch) missed at three corners.
      The other two crossings, ``tran``, ``twotone`` and the DAC were not
      run with it. Not adopted.

   The crossing rows stay open with their first figures. Attempt 3 of each
   entry above meets its own rows by less than 0.1 dB and moves L4 in
   opposite directions (215 and 330 pH), so the two cannot be taken
   together as they stand.

Follower current over its window at two crossings
   With the window of the project row buffer_current set from 6.4 to
   11.5 mA around the 10.2 mA design value, fast transistors with wcs rppd
   at -20 C (fast_passives_slow and fast_res_slow_cap_fast) gave 11.82 mA,
   while every locked corner held it (``buffer``, extracted block, revision
   d0c9dd2). The operating points of that bench split the 16 % rise over
   typical into three parts of about the same size. Q5 draws its base
   current from the replica's 200 uA through RB5, so the current left for
   RRER, and with it the emitter voltage that Q5 copies, rises with the HBT
   gain (Q5's base current is 17.5 uA at tt and 7.6 uA at this crossing).
   The VBE step between Q5 at 1.3 mA a unit and QR at 0.2 mA shrinks from
   92 to 78 mV in the cold. The contact resistance of an rppd does not
   follow the sheet corner, so with wcs rppd the narrow RRER rises by 9.3 %
   and the wide RE by 8.6 %, while the VBE step stays. At tt with one corner
   model changed at a time, bcs HBTs add 8.4 %, -20 C adds 5.9 % and wcs rppd
   adds 2.2 %.

   Three attempts were recorded on a clone of revision d0c9dd2, each rebuilt
   with ``make netlists layout``, matched with ``signoff extract`` and
   simulated on the extracted block with ``buffer`` at the four locked
   corners and the five crossings. The amplifier runs used every block
   extracted, with the tilt bank from its schematic.

   1. RB5 from 1.0 to 0.5 kohm (0.5 x 0.7 um), so that less of Q5's base
      current drops on its side, and RRER from 3.5 to 3.4 um, which keeps
      10.2 mA at tt. Result: 8.38 to 11.63 mA, still over the window at both
      crossings. Not kept.
   2. RRB from 40 to 160 kohm in four rows below the array (78.5 um and
      three of 77 um), so that QR's own base current through RRB lifts ibias
      by about as much as Q5's base current takes from RRER, and RRER from
      3.5 to 3.2 um. The block grows 4.85 um downwards, and the ports z and
      ibias with it. Result: 8.89 to 11.23 mA, 10.19 mA at tt. ``rf`` at the
      four locked corners picks the same code pairs as before, with S21
      within 0.07 dB at tt and ff_cold, and ``stress`` at ff_cold gives
      1.340 V (Q5). At slow_passives_fast, however, the amplifier's
      imbalance rose from 1.961 to 2.029 dB (``python3 doc/crossings.py``),
      because the follower carries 8 % more current there and the longer z
      port adds 0.6 fF on Z. A run with RRER alone lengthened, which adds
      0.24 mA at that crossing, moved the imbalance there by 0.008 dB. With
      RB5 at 0.5 kohm as in 1, the same scheme cost 0.14 to 0.36 dB of S21 at
      the locked corners, because RB5 then loads b5 through the reference's
      output on ibias. Not kept.
   3. RRER alone from 1.94 to 1.84 kohm (3.5 to 3.3 um), which scales the
      current at every corner by 0.95 and puts 9.73 mA at tt. Result: 7.88 to
      11.22 mA. With every block drawn, ``rf`` at the four locked corners
      picks the same code pairs, with S21 0.04 to 0.05 dB lower at tt and
      ff_cold than before (lowest mu 1.0109 at ff_cold). The ``tran`` error
      is 0.25, 0.48, 0.39 and 0.40 dB at tt, ss_cold, ss_hot and ff_cold.
      ``stress`` at ff_cold gives 1.328 V (1.323 V before), ``startup`` the
      same highest base-collector voltages as before (0.345 V at ss_hot) and
      33.0 mW at tt. In ``python3 doc/crossings.py`` every binding row is met
      except second_gain at slow_passives_fast, with 1.95 dB of imbalance
      there (1.96 dB before) and
      ``tran`` errors of 0.21 and 0.26 dB at the two fast crossings. Adopted.

   Attempt 2 narrows the spread around tt, so it raises the current at the
   slow, hot corners, where the balance at slow_passives_fast had 0.04 dB to
   spare. A plain scale of the ratio lowers the current at every corner
   instead, at the cost of 0.5 mA at tt.

Operating point at code 5 at slow transistors with bcs passives
   At ss, 1.4 V and 85 C with bcs rppd and MIM capacitors, ngspice's operating
   point failed at trim code 5 with 'Timestep too small' in a Q1 unit, also
   with that code simulated alone, so ``rf`` and ``tran`` printed no figures
   there. The runs below are operating points of the extracted amplifier, in
   standalone copies of the ``rf`` bench's deck.

   ngspice starts every operating point from its own junction guess, with
   every HBT thermal node at zero rise and every base-emitter voltage at
   VBIC's critical voltage. From there the plain Newton iterations never
   converged, at any code or corner, so every operating point of every bench
   rested on gmin stepping. The first iterations already gave a thermal node
   that is not a number, which VBIC's limiter reset to zero and reported once
   ('The temperature limiting function received NaN'). ngspice names no node
   in that message, and it appeared with the iteration limit set to one. In
   copies made for diagnosis, with self-heating kept in one group of HBTs
   and switched off in the rest, the Q1 array, stage 2, the buffer, and Q2
   with the mirror diode each gave the message on its own, so no single unit
   causes it. At this code the gmin stepping, the source stepping and the
   transient fallback all failed. A ``.nodeset`` of only the thermal nodes,
   or of only Q1's, let the code solve, still through gmin stepping, so the
   failure was a chance path of the homotopy and not a missing solution.

   The benches that sweep codes now start every operating point near the bias.
   They set the named bias nodes near their operating values, above ground or
   below the supply, and every HBT thermal node near its expected rise (2 K in
   stage 1, 1.5 K in stage 2 and 12 K in the follower), read from the
   extracted netlist (``benches/amp.py``). With the bias nodes alone the
   message and the gmin stepping stayed. With the thermal nodes too, Newton
   converged at once, without the message, at code 5 of this crossing and at
   codes 0 and 15 of the four locked corners, with the same supply currents as
   before. In the clean-clone CI run of revision 270338e no log of ``rf``,
   ``kick``, ``stress``, ``tran``, ``twotone`` or ``model`` shows gmin
   stepping at any code or locked corner. Self-heating, the corner cards and
   the tolerances are as the kit gives them. Each code's stage-2 current is
   then checked against the mirrors' value, scaled by the reference's core
   current (``measure/bias.py``), so a start that settled in a wrong state
   fails the bench and names the code. Over the five crossings and the fifteen
   grid corners of ``doc/crossings.rst`` every code solved, with each code's
   stage-2 current between 0.89 and 0.99 times the mirrors' value. At code 1
   of the three typical-HBT grid corners at -20 C, Newton still did not
   converge from the bias start, and gmin stepping solved it. The ``dac`` deck
   cannot name the extracted thermal nodes, so it starts each code's operating
   point with gmin stepping (``option noopiter``) and skips the plain
   iterations that fail.

Band balance where the HBT and MIM corners part
   With slow HBTs and typical or bcs MIM, and with fast HBTs and wcs MIM,
   no depth code balanced the bands (``grid_imbalance``, 2.28 to 4.49 dB at
   five grid corners, and 4.89 and 3.08 dB at two crossings). The depth code
   moves the balance by about 1.4 dB over its span, while the HBT corner tilts
   the bands and the MIM corner moves the notch and both passband peaks. The
   tank at Z (L4 with the capacitance at Z) moves the two band gains in
   opposite directions and leaves the notch where it is, so it is the lever.

   The trials ran on the extracted netlists of revision 9bbbf40 in a scratch
   copy, with one element changed at a time and nothing kept, and with the
   two-step trim of ``measure/trim.py`` (the tilt code with the smallest
   imbalance at depth code 8, then the depth procedure). First, an ideal
   capacitor at Z from -40 to +60 fF, with L4 at 250 pH, showed the shift each
   corner needs at depth code 8: about -60 fF at slow HBTs with bcs MIM at
   85 C, -22 fF at ss_hot, +27 fF at tt and more than +100 fF at fast HBTs
   with wcs MIM. The whole spread, about 180 fF against Z's own 113 to 169 fF, is
   more than any switched bank carries without losing the gain, so the bank
   was sized for the most that its loss allows.

   Each unit is a MIM from Z to a thick-oxide NMOS switch to ground, with its
   gate and drain held through 33 kohm. With 1 um fingers the switch gives
   Ron times Coff of 0.85 ps at ss and -20 C (58 ohm and 14.6 fF for 40 um),
   so a unit trades its Q when on against its on/off ratio. These levers
   were tried at tt, at depth code 8, over all eight tilt codes:

   - A 17 fF MIM over a 22 um switch for the LSB (bank A): the balance moves
     by 2.7 dB over the codes, and the lower band-centre gain lies between
     16.3 and 17.7 dB, against 19.5 dB without the bank, because the bank's
     fixed capacitance and loss hang on Z.
   - Twice that unit (34 fF over 44 um): 5.0 dB of span, but the gain at tt
     falls to 13.4 to 15.5 dB with L4 at 150 pH.
   - A higher on/off ratio (20 fF over 16 um): 2.5 dB, because the unit's Q
     when on falls near 1 and the top codes crowd together.
   - The drain of each off switch held at the supply instead of ground, to
     reverse-bias its junction: 0.15 dB more span, not worth an inverter a
     bit.
   - The kit's thick-oxide varactor, as a bias-switched unit: in the one
     connection tried (both gates on the signal, the well at ground) its
     model gave a Q of 0.1 to 0.2 at 30 GHz, and it was not pursued further.

   A switched section of L4 was not tried: its switch would sit near the
   supply, where an NMOS has no gate drive, and it would carry the whole tank
   current through its on-resistance.

   With bank A, the lower gains of the slow hot corners end on the 13 dB line
   and their balance needs more span than code 0 gives. Raising RL, which
   carries no DC, pays for the bank's loss and raises the tank's Q, which
   also steepens the tilt that each code makes. The full trim at every locked
   corner and at every grid and crossing corner gave:

   .. list-table::
      :header-rows: 1
      :widths: 22 18 6 8 12 8 8

      * - Lever
        - Corner
        - Tilt
        - Depth
        - S21 24.5 / 36.5 GHz (dB)
        - Imbalance (dB)
        - Notch (GHz)
      * - none
        - ss_hot
        - 
        - 13
        - 15.1 / 13.4
        - 1.69
        - 28.5
      * - none
        - slow_hot_mim_typ
        - 
        - 8 (fallback)
        - 16.0 / 13.3
        - 2.68
        - 29.7
      * - none
        - fast_passives_slow
        - 
        - 15 (fallback)
        - 22.5 / 27.4
        - 4.89
        - 28.4
      * - bank A, RL 82 ohm, L4 205 pH
        - tt
        - 4
        - 6
        - 16.6 / 17.0
        - 0.40
        - 29.6
      * - bank A, RL 82 ohm, L4 205 pH
        - ss_hot
        - 0
        - 15
        - 14.7 / 13.0
        - 1.66
        - 28.5
      * - bank A, RL 82 ohm, L4 205 pH
        - slow_passives_fast
        - 0
        - 8 (fallback)
        - 16.3 / 13.3
        - 3.07
        - 31.0
      * - bank A, RL 82 ohm, L4 205 pH
        - fast_passives_slow
        - 7
        - 13
        - 19.1 / 21.1
        - 1.98
        - 28.4
      * - bank A, RL 109 ohm, L4 195 pH
        - ss_hot
        - 0
        - 13
        - 15.3 / 13.6
        - 1.72
        - 28.5
      * - bank A, RL 109 ohm, L4 195 pH
        - slow_passives_fast
        - 0
        - 4 (fallback)
        - 15.8 / 13.1
        - 2.66
        - 31.0
      * - bank A, RL 130 ohm, L4 185 pH
        - tt
        - 4
        - 6
        - 18.3 / 18.5
        - 0.20
        - 29.6
      * - bank A, RL 130 ohm, L4 185 pH
        - ss_hot
        - 0
        - 13
        - 15.6 / 14.3
        - 1.22
        - 28.5
      * - bank A, RL 130 ohm, L4 185 pH
        - ff_cold
        - 3
        - 1
        - 19.8 / 20.9
        - 1.15
        - 30.9
      * - bank A, RL 130 ohm, L4 185 pH
        - slow_passives_fast
        - 0
        - 3
        - 15.5 / 13.5
        - 1.99
        - 31.1
      * - bank A, RL 130 ohm, L4 185 pH
        - slow_hot_mim_bcs
        - 0
        - 6
        - 15.8 / 13.8
        - 1.96
        - 31.1
      * - bank A, RL 130 ohm, L4 185 pH
        - fast_passives_slow
        - 7
        - 8
        - 19.3 / 21.2
        - 1.94
        - 28.4

   The plan's trials with the notch centred by hand were repeated with this
   bank, its switches in both states: at ss_hot with C2 at 6.0 um square the
   notch bottom moves to 30.2 GHz, and the trim takes tilt code 0 and depth
   code 7 by the fallback, with 16.2 / 13.1 dB and 3.09 dB of imbalance (the
   ideal elements gave 1.79 dB with L4 at 200 pH). At ff_cold with C2 at
   6.62 um square (30.1 GHz) it takes tilt code 6 and depth code 2, with
   19.9 / 20.8 dB and 0.92 dB. So the bank reaches the fast end of the span
   that the notch-frequency trim will need, but not the slow end, and it must
   be sized again when that trim is built.

   The last lever (bank A with RL at 130 ohm and L4 at 185 pH) met 2 dB of
   imbalance with both gains at 13 dB or more at all 24 corners, with its
   middle code picked at tt, and was adopted. Its margins are small at both
   ends of the span (1.94 to 1.99 dB at the slow hot corners with typical or
   bcs MIM and at fast HBTs with wcs MIM), which pick tilt code 0 or 7. The
   drawn blocks with the bank's schematic then gave the same code pairs
   through ``signoff`` at the four locked corners, and with
   ``python3 doc/crossings.py`` they held 2 dB at every crossing and grid
   corner (worst imbalance 1.96 dB at slow_passives_fast).

Tilt bank once drawn
   The first drawing of ``lna_tilt`` (the 17 fF unit, 3.37 um square, over
   its 22 um switch at a 5 um pitch, with RG and RH as rppd) was clean in
   DRC and LVS, but the extracted bank gave 53.6 fF at code 0 and 101.2 fF
   at code 7 at tt (``tilt``), against 30.6 and 96.4 fF on its schematic.
   Two causes were found by simulating one unit at 30 GHz with its gate
   held through 10 kohm. The extracted switch is simulated finger by
   finger, 22 devices of 1 um, and the kit's model then gives the unit
   6.4 fF when off, where one device of 22 fingers gives 4.1 fF, while the
   two agree when on. The drain node also carries about 3 fF of wiring a
   unit (contacts, the drain rail, the bit straps and the MIM's bottom
   plate), which the same unit turns into about 1 fF more when off. The
   extra capacitance at code 0 moved every corner's tilt step toward the
   fast end (``rf`` at tt, ss_hot and ff_cold on the extracted blocks, L4 at
   185 pH): tt took tilt code 1 instead of 4, ff_cold code 1 instead of 3,
   and ss_hot stayed at code 0 with 3.42 dB of imbalance against the
   specification's 2 dB.

   The bank needs its span back in femtofarads, because the corners still
   need the same change at Z, and L4 must take up its fixed part. These
   trials ran on the extracted blocks in scratch copies, with ``rf`` at the
   locked corners and at the six crossing and grid corners that pick tilt
   code 0 or 7 (S21 at 24.5 / 36.5 GHz at the picked code pair):

   .. list-table::
      :header-rows: 1
      :widths: 30 18 8 12 10

      * - Lever
        - Corner
        - Tilt, depth
        - S21 (dB)
        - Imbalance (dB)
      * - 3.37 um unit, L4 185 pH, RL 131 ohm
        - ss_hot
        - 0, 15
        - 16.5 / 13.0
        - 3.42
      * - 4.0 um unit (24 fF, 5.6 um pitch), L4 165 pH
        - tt
        - 5, 6
        - 16.6 / 16.8
        - 0.18
      * - 4.0 um unit, L4 165 pH
        - ss_hot
        - 0, 14
        - 15.0 / 13.2
        - 1.83
      * - 4.0 um unit, L4 165 pH
        - slow_passives_fast
        - 0, 5
        - 15.6 / 13.1
        - 2.44
      * - 4.0 um unit, L4 160 pH
        - tt
        - 6, 6
        - 16.1 / 16.4
        - 0.28
      * - 4.0 um unit, L4 160 pH
        - ss_hot
        - 0, 13
        - 14.3 / 13.2
        - 1.10
      * - 4.0 um unit, L4 160 pH
        - fast_passives_slow
        - 7, 12
        - 18.8 / 20.8
        - 1.97
      * - 4.0 um unit, L4 155 pH
        - tt
        - 7, 6
        - 15.7 / 16.1
        - 0.41
      * - 4.0 um unit, L4 160 pH, RL 164 ohm
        - tt
        - 5, 6
        - 17.1 / 17.3
        - 0.21
      * - 4.0 um unit, L4 160 pH, RL 164 ohm
        - ss_hot
        - 0, 13
        - 15.0 / 13.5
        - 1.44
      * - 4.0 um unit, L4 160 pH, RL 164 ohm
        - slow_hot_mim_typ
        - 0, 7
        - 15.3 / 13.4
        - 1.94
      * - 4.0 um unit, L4 160 pH, RL 164 ohm
        - fast_cold_mim_wcs
        - 7, 8
        - 19.2 / 21.1
        - 1.84
      * - 4.0 um unit, L4 155 pH, RL 164 ohm
        - fast_passives_slow
        - 7, 11
        - 19.0 / 21.0
        - 2.00

   With RL at 131 ohm the lower L4 cost stage 2 its gain: the project row
   second_gain fell to 5.88 dB at tt and 5.45 dB at ss_hot (``second``,
   extracted block), where it had been met. RL from 2.5 to 2.0 um wide
   (164 ohm) gives 6.46 dB at ss_hot and 1 dB more S21 at tt, and at L4
   160 pH it leaves the six end corners between 1.83 and 1.94 dB. The
   4.0 um unit with L4 at 160 pH and RL at 164 ohm was adopted. Its span
   is used up at both ends as before, which the notch-frequency trim's
   resized bank must answer.

Tilt bank capacitance ratio at ss_hot
   The project row tilt_span asks the bank's capacitance at code 7 to be at
   least twice that at code 0 at 30 GHz. It was set on the schematic, which
   gave 2.68 at ss_hot. Three attempts were recorded on the extracted bank
   (``tilt``, ``signoff/lna_tilt.toml``).

   1. The first drawing (3.37 um unit): 1.89 at tt, 1.92 at ss_cold, 1.64
      at ss_hot and 2.04 at ff_cold. Not kept, because it also unbalanced
      the amplifier (entry above).
   2. The 4.0 um unit: 2.03 at tt, 2.05 at ss_cold, 2.29 at ff_cold and
      1.69 at ss_hot. Kept for the amplifier's balance.
   3. A sweep of one unit with the switch simulated finger by finger, in
      scratch decks not kept: MIM from 3.37 to 5.2 um square, switch from
      16 to 44 um, 0 to 4.4 fF of drain wiring, and the drain held at ground
      or, through RH, at the supply to reverse-bias its junction. At ss_hot
      no unit reaches 2 with the drain held at ground, even with no drain
      wiring (1.98 at best). Holding the drain at the supply adds 0.15 to
      0.2, but with 2 fF of drain wiring the best is 1.91. The drawn drain
      carries about 3 fF. A wider switch lowers the ratio, because its
      off capacitance grows faster than its on capacitance at ss_hot.

   The ratio at ss_hot is set by the hot switch's resistance times its
   off capacitance as the kit's model gives it finger by finger, which no
   sizing of this unit changes. The row stays in ``signoff/pending`` with
   1.69 at ss_hot, and the amplifier's own rows judge the bank's effect.

Stage-2 gain at slow transistors with bcs passives
   The project row second_gain asks for 6 dB from X to Z at 30 GHz with
   120 uA into stage 2's mirror, at the tilt code that balances the stage's
   own gain best. At slow_passives_fast (ss, 1.4 V, 85 C, wcs HBTs, bcs rppd
   and MIM) the extracted stage gives 4.47 dB at tilt code 0, against
   6.66 dB at ss_hot (``second``, revision d0c9dd2). Runs with one passive
   corner changed at a time put 1.03 dB of the difference on the bcs rppd,
   which lowers RL from 142 to 121 ohm, and 1.16 dB on the bcs MIM, which
   passes less of X through CM2 to b3. The loss lies across both bands
   (2.45, 4.47 and 1.75 dB at 24.5, 30 and 36.5 GHz). The amplifier meets
   every ``rf`` row there at tilt code 0 and depth code 3 (15.39 / 13.43 dB,
   1.96 dB of imbalance), the only depth code that qualifies. Codes 0 to 2
   leave 36.5 GHz under 13 dB, and code 4 gives 2.11 dB of imbalance.

   Three attempts were recorded on a clone of revision d0c9dd2, each rebuilt
   with ``make netlists layout``, clean in ``signoff run
   signoff/lna_second.toml --only drc,lvs``, and run with ``second`` at the
   four locked corners and the five crossings and with ``rf`` at
   slow_passives_fast, on the extracted blocks with the tilt bank from its
   schematic.

   1. RL from 130 to 183 ohm (1.8 x 1 um). Stage 2 gives 6.15 dB at
      slow_passives_fast and 7.63 dB or more everywhere else (8.25 dB at
      ss_hot). In the amplifier every depth code leans 0.38 to 0.46 dB
      further to the lower band, no code qualifies, and the fallback takes
      code 1 with 15.19 / 13.18 dB and 2.02 dB of imbalance. Not kept.
   2. CM2 from 202 to about 315 fF (11.6 x 18.1 um, grown upwards). Stage 2
      gives 6.32 dB. The larger CM2 loads X, the null moves from depth code
      6 to 2, and the imbalance lies between 3.09 and 4.33 dB over the codes
      (fallback code 4, 16.72 / 13.19 dB, 3.53 dB). Not kept.
   3. Half of each, RL 157 ohm (2.1 x 1 um) and CM2 about 252 fF (11.6 x
      14.5 um). Stage 2 gives 6.37 dB, and the amplifier 2.60 to 3.30 dB of
      imbalance over depth codes 0 to 5 (fallback code 2, 15.98 / 13.07 dB,
      2.91 dB). Not kept.

   ``rf`` at the locked corners, ``tran`` and ``stress`` were not run for
   these, because each already missed the imbalance at the crossing.

   The row stays open with 4.47 dB. At this crossing the tilt bank already
   sits at code 0, the end of its span, so the lean towards the lower band
   that a larger load or a larger CM2 brings cannot be trimmed out, as in
   the entry "Stage-2 gain with 120 uA at ss_hot" before the bank was added.
   The stage's gain at 120 uA does not set the amplifier's gain there
   either, because the depth trim moves the current. In attempt 1 the stage
   gained 1.68 dB, and the amplifier's 36.5 GHz gain at its picked code fell
   by 0.25 dB. The low end of the bank must be sized again with the
   notch-frequency bank.

   With the bank drawn, L4 at 160 pH and RL at 164 ohm (entry "Tilt bank
   once drawn"), the stage gives 3.02 dB at slow_passives_fast and 4.61 dB
   at fast_hot_low, and 6.46 dB or more at the locked corners. The amplifier
   meets every ``rf`` row at both crossings, and the row stays listed with
   both figures.

Collector-emitter voltage at fast HBTs with wcs MIM
   ``stress`` at the grid's fast-HBT corners (``python3 doc/crossings.py``)
   found Q3 at 1.51 V under full drive at fast transistors and HBTs with wcs
   MIM, 1.6 V and -20 C, against the specification's 1.4 V. The peak falls
   at the onset at the picked depth code 8 with the tilt bank at code 7, and
   depth code 0 holds 1.48 V once settled. The same corner on the design
   before the tilt bank was drawn (revision c4c04bb, bank from its
   schematic) gave 1.48 V at depth code 7, so the drawn bank did not cause
   it. ff_cold pairs fast HBTs with bcs MIM and gives 1.32 V. With the clamp
   of revision fc586bc (entry "Clamp on Y conducting at 1.6 V and 85 C") the
   corner gives 1.38 V, in Q5, and it came off ``signoff/pending``.

Forced operating point of the start-up bench at ss_hot
   With the drawn tilt bank and the lower L4, ``startup`` at ss_hot gave a
   supply ratio of 0.28: both supply ramps settled at 20.1 mA, but the
   operating point that forces the started reference gave 72 mA. From
   ngspice's zero start the first Newton steps give an HBT thermal node that
   is not a number ("The temperature limiting function received NaN"), and
   gmin stepping then settled stage 2 in another state. On that run's deck,
   a nodeset of the thermal nodes of stage 2's HBTs alone led to 20.1 mA,
   those of stage 1 or the buffer alone to 76 mA, and a nodeset of the bias
   nodes alone to 20.1 mA. The bench now starts the bias nodes near their
   values, as the command benches do, and gives a ratio of 1.00 at the four
   corners. A plain deck cannot name the thermal nodes of the extracted
   HBTs, so it keeps ngspice's own start there, self-heating and the model
   cards unchanged.

Collector-emitter voltage with the input crests lined up
   With the three -10 dBm inputs phased so that their crests meet at 1.5 ns,
   Q3 reached 1.45 to 1.48 V at ff_cold (tilt code 3, depth code 1) at a
   step of 0.03125 ps, where trap and gear agreed within 20 mV, against the
   specification's 1.4 V. The zero-phase case, the only one that ``stress``
   ran, gave 1.36 to 1.37 V at that step, and the bench itself read 1.32 V
   with gear at 0.5 ps. The peak fell at a crest near 2.67 ns. There the
   notch return through C2 drove more current into y than Q3 drew, so Q4 cut
   off, y rose to 1.3 to 1.6 V on C2 alone, and LE2 swung e3 about 0.1 V
   below ground. Q5 read 1.41 V in the onset at steps of 0.125 ps and more,
   where c5 rose as the follower's average current fell. The attempts below
   ran in scratch decks on the extracted netlists of revision e20667a, with
   the element added to the top level or to the block's extracted netlist
   and the crests lined up at ff_cold, unless stated.

   1. A series RC from e3 to ground (20 or 40 ohm with 0.3 pF) to damp the
      ringing of e3 near 150 GHz. Q3 still reached 1.46 to 1.48 V at
      0.015625 ps. Not kept.
   2. RBLEED, 150 ohm from y to ground, so that Q4 carries 3 to 5 mA more
      than Q3 and stays on, with RC5 from 36 to 49 ohm for Q5. Q3 fell to
      1.06 to 1.18 V and Q5 to 1.27 V. Q2 then set the peak and rose with
      every halving of the step, from 1.33 V at 0.125 ps to 1.39 to 1.40 V
      at 0.015625 ps. Drawn and extracted, the extra current in Q4 raised
      S21 at 24.5 GHz by 2.7 dB at tt and lowered it at 36.5 GHz, and at
      ss_hot the imbalance rose from 1.43 to 4.14 dB at tilt code 0, the
      end of the bank (``rf``, four corners). Not kept.
   3. QC3, one npn13G2 unit connected as a diode from y to e3, off at rest,
      which clamps Q3's collector-emitter voltage when y rises, with RC5 at
      49 ohm. Q3 fell to 1.30 V and Q5 to 1.28 V at 0.03125 ps, with Q2 at
      1.36 to 1.37 V as in attempt 2, so Q2 took the same clamp, QC2 from x
      to casc1. In these decks, with both clamps, the peak agreed within
      16 mV between 0.03125 and 0.015625 ps, at 1.35 V in Q4. Drawn, the clamps and their wiring took 0.5 dB off S21
      at 36.5 GHz at ss_hot (0.22 dB from QC2 on x, 0.31 dB from the wiring
      of both), and the imbalance there rose to 2.05 dB. L3 from 72 to
      70 pH moves the stage-1 tank back up, to 1.57 dB. Kept.

   With the drawn clamps, RC5 and L3, the whole ``signoff run`` of the
   amplifier on the extracted layout gives at ff_cold 1.31 V in Q4 (zero
   phase) and 1.31 V with the crests lined up (Q4; Q3 1.22 V, Q2 1.14 V,
   Q5 1.29 V), and every row that was met before is met at each corner,
   the ``dac`` deck after the fix of the next entry. The code pairs stay as
   before except at ff_cold, where the tilt code moves from 3 to 4. QC2 and
   L3 at 70 pH were later taken out again and QC3 redrawn (entry "Clamp on Y
   conducting at 1.6 V and 85 C").

Operating point of the DAC deck with the clamp on y
   With QC3 in stage 2, the ``dac`` deck found no operating point at ss_hot
   in mismatch sample 10 at code 9: gmin and source stepping failed, and
   ngspice named a Q4 unit. The deck now starts y a VBE under the supply
   with a nodeset, and all 120 samples solve (smallest step 0.95 LSB).

Restart of the stress transient at its window ends
   The stress bench paused its transient with ``stop when time > T`` at the
   end of each 2 ns window and resumed it. At steps of 0.0625 ps and less,
   gear and trap alike, the aligned case then ended in 'Timestep too small'
   in Q1 exactly at 4 or 6 ns, after a complete window, because a stop on
   time sets a breakpoint there and the restart under full drive did not
   converge. The bench now pauses on a clock node (``bclock clock 0
   v=time``), which sets no breakpoint, and the same decks run through.

Time step of the stress bench
   A peak read at one step meant little, because the waveforms at Y, Z and
   the output moved by 0.1 to 0.5 V between steps. With the diode clamps of
   revision 4964741 and the picked pair at ff_cold, ``python3 doc/records_step.py`` halved
   the step from 0.125 to 0.015625 ps with trap and gear. The aligned case
   agrees within 20 mV over every halving down to 0.03125 ps and between
   the methods at every step, and the last halving moves gear by 20.2 mV.
   The zero-phase case's peak, Q4 in the onset near 0.52 ns, rises with each
   halving below 0.0625 ps (1.26 to 1.29 V, 1.31 to 1.33 V, 1.35 to
   1.36 V), so it has not converged to 20 mV at any step that ngspice
   finishes. In the scratch decks of attempt 2 above, 0.0078 ps ended in
   'Timestep too small' in Q4. Each halving doubles the run time,
   and at 0.03125 ps both cases take about 13 CPU-minutes a corner, so the
   bench runs there, the finest step that CI's time allows. The finest
   reading then was 1.36 V.

   With QC3 redrawn as a VBE multiplier and QC2 out (revision fc586bc, tilt
   code 4 and depth code 1 at ff_cold), the same record reads, from 0.125 to
   0.015625 ps, 1.33, 1.34, 1.35 and 1.36 V at zero phase (gear; trap within
   4 mV) and 1.34, 1.34, 1.37 and 1.39 V with the crests lined up (gear;
   trap 1.33, 1.34 and 1.39 V down to 0.03125 ps), the aligned peak in Q3.
   Trap at 0.015625 ps ended in 'Timestep too small' in a Q1 unit at
   1.88 ns of the zero-phase run. Neither case has converged to 20 mV: the
   aligned peak rises by 31 to 46 mV from 0.0625 to 0.03125 ps. The finest
   reading, 1.39 V, lies under 1.4 V, and the open item stands in
   ``signoff/pending``.

Clamp on Y conducting at 1.6 V and 85 C
   At slow transistors with wcs passives and HBTs, 1.6 V and 85 C (crossing
   slow_hot_high, added to ``python3 doc/crossings.py`` for this), ``rf``
   stopped at depth code 0: the stage-2 current was 1.328 times the 2.457 mA
   that the reference and the DAC give, so it printed no imbalance there.
   The diode QC3 from y to e3 conducted at rest. Y follows the
   supply through Q4's base bias and sits a VBE under it, so the rest
   voltage of y over e3 rises from 0.54 V at ss_cold to 0.82 V at this
   crossing and 0.84 V with fast HBTs at 1.6 V and 85 C, while the diode's
   own VBE falls with temperature. QC3 carried 0.67 mA there (1.27 mA with
   fast HBTs), whose conductance loaded y and took the upper band's gain.
   The attempts ran in scratch copies on the extracted netlists of revision
   4964741, with ``rf`` (its own trim) at the slow hot corners at 1.4 V and
   at the fast cold ends of the tilt bank, and ``stress`` at ff_cold at tilt
   code 4 and depth code 1.

   1. QC3 kept, QC2 taken out of the drawn ``lna_input`` and L3 back at
      72 pH. The 1.4 V corners meet (1.45 dB at ss_hot, 1.96 dB at
      slow_hot_mim_typ, 2.00 dB at slow_hot_mim_bcs, 1.90 dB at
      fast_cold_mim_wcs), but slow_hot_high still stops at code 0 with
      1.328 times the current. Not kept.
   2. QC3 taken out, QC2 and L3 at 70 pH kept. Q3 peaks at 1.384 V with the
      crests lined up at 0.03125 ps, and slow_hot_high gives 1.11 dB, but
      slow_hot_mim_typ gives 2.11 dB and slow_passives_fast 2.05 dB, with
      or without QC3, so QC2 on x costs the balance at the slow hot end of
      the bank. Not kept.
   3. QC3 as a VBE multiplier, its base held by RC1 from y and RC2 under it
      at 1/k of y, with CC1 across RC1 so that the base follows y within a
      cycle. With ideal resistors and capacitors, and QC2 still in, one
      unit at k = 1.25 without CC1 holds Q3 to 1.365 V and with 15 fF to
      1.318 V. With QC2 out, one unit at k = 1.3 (3.1 and 9.3 kohm, 14 fF)
      holds it to 1.389 V, with 2.01 dB at slow_hot_mim_typ, and a device of
      two emitters at k = 1.3 (3 and 10 kohm, 25 fF) to 1.29 to 1.33 V, with
      Q2 at 1.35 V, and 8 uA in QC3 at rest at
      slow_hot_high against 0.67 mA. With QC2 left in, slow_hot_mim_typ gave
      2.12 dB, and with L3 at 71 pH instead of 72 the worst slow hot corner
      moved from 1.99 to 1.97 dB and the fast cold ends from 1.85 to 1.92 dB,
      so L3 stays at 72 pH. Two units with QC2 out and L3 at 72 pH were
      drawn.

   Drawn (RC1 3.1 kohm, RC2 9.8 kohm to ground, CC1 25 fF) and extracted,
   ``rf`` gives 1.02 dB at slow_hot_high, 1.46 dB at ss_hot, 1.95 to 1.98 dB
   at the slow hot grid corners and slow_passives_fast, and 1.89 dB at the
   two fast cold ends. The divider carries 60 uA at rest. ``stress`` at
   ff_cold gives 1.371 V in Q3 with the crests lined up (Q2 1.351 V, Q4
   1.290 V) and 1.346 V in Q2 at zero phase, at 0.03125 ps; the two-unit
   scratch copy gave 1.378 V in Q2 at 0.015625 ps. Adopted.
