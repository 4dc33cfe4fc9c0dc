Divnotch datasheet
==================

Divnotch is a concurrent dual-band low-noise amplifier for IHP SG13G2. It
amplifies 24.5 GHz and 36.5 GHz at the same time and rejects the band between
them, where a 30 GHz blocker is expected, so that one receiver chain can serve
both bands. It runs from 1.5 V and draws about 34 mW at code 15.

The amplifier has three stages. Stage 1 is a cascode with inductive emitter
degeneration and a 50 ohm input match. Its load is a dual-band network of
three coils and a notch branch (L2 and C2). Stage 2 is a second cascode whose
midpoint Y receives the notch branch, so that the stopband current fed
forward through C2 cancels the inverted stopband current of Q3. Stage 2's
gain therefore deepens the notch far below what coils with a Q of 12 give
alone. The cancellation needs the transconductance of Q3 to equal k/Rs, where
k is the share of the stage-1 swing that reaches the notch branch and Rs the
loss of that branch at resonance. A 4-bit current DAC sets the current of
stage 2, and with it that transconductance. An emitter follower drives the
50 ohm output. A clamp from Y to Q3's emitter (QC3, two HBT units whose
bases RC1, RC2 and CC1 hold at 1/1.3 of Y, a VBE multiplier) is off in
normal operation at every supply and temperature, and holds Q3's
collector-emitter voltage under full input, where Q4 can cut off and leave Y
to C2.

.. code-block:: text

              pad               stage 1                       stage 2                      buffer
   rf_in --|30 fF|-- CIN -- LB --+                  +-- CM2 -- Q3 --+ Y              +-- CB -- Q5 -- COUT -- rf_out
                                 Q1 + LE1     X     |          LE2  Q4 --- Z --------+
                                 Q2 (cascode) -+----+                  |   L4 and RL to vz
                                               | L3                    | C2 (notch return to Y)
                                               J ------ L2 -----------+
                                               | L1
                                               vl (0.32 V below vcc)

   trim3..trim0 --> 4-bit DAC --> stage-2 bias mirror (1:24)
   ttrim2..ttrim0 --> tilt bank, switched MIM from Z to ground

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_in
     - input
     - RF input, 50 ohm, AC-coupled on chip. The match assumes a 30 fF pad.
   * - rf_out
     - output
     - RF output into 50 ohm, AC-coupled on chip and not matched (S22 under
       Results). The figures assume a 30 fF pad.
   * - trim3 .. trim0
     - input
     - Trim code, trim0 is the least significant bit. A pin at vcc turns its
       bit on and a pin at ground turns it off. The pins drive MOS gates
       only and draw no static current. Do not leave a pin open.
   * - ttrim2 .. ttrim0
     - input
     - Tilt code, ttrim0 is the least significant bit. A pin at vcc switches
       its units of the tilt bank onto Z and a pin at ground leaves them
       off. The pins drive MOS gates through 10 kohm and draw no static
       current. Do not leave a pin open.
   * - vcc
     - supply
     - 1.5 V supply.
   * - gnd
     - supply
     - Ground.

Each trim pin drives the gates of a CMOS inverter in ``lna_dac`` and has no
pull-up or pull-down, so an open pin floats and its bit, and with it the
stage-2 current, is undefined. A pin held between the rails also makes its
inverter conduct. Tie every trim pin to vcc or gnd, or drive it from logic
on the same supply that swings from gnd to vcc.
The tilt pins have no pull-up or pull-down either. A tilt pin left open
leaves its switches' gates floating, and a pin between the rails leaves
their on-resistance, and with it the band balance, undefined. Tie them in
the same way.

Coils
-----

The coils LB, LE1, L1, L2, L3, LE2 and L4 lie outside the drawn core. The
simulations model each as a lumped coil with a Q of 12 at 30 GHz and 2 fF
plus 15 fF per nH to ground at each end (``spice/coil.spice``). The wiring
drawn inside the blocks between some ports and their device arrays adds
inductance of its own. The top level ``spice/divnotch.spice`` carries it as
separate elements and takes it off the coil in series, so a coil must have
the value of the Coil column between the ports named, and the circuit sees
the total.

.. list-table::
   :header-rows: 1

   * - Coil
     - Between
     - Coil (pH)
     - Drawn path (pH)
     - Total (pH)
   * - LB
     - lb_a and b1 of ``lna_input``
     - 263
     - 6.6 (Q1 bases)
     - 269.6
   * - LE1
     - e1 of ``lna_input`` and ground
     - 43
     - 2.2 (Q1 emitters)
     - 45.2
   * - L3
     - x (``lna_input`` and ``lna_second``) and node J
     - 72
     - none
     - 72
   * - L1
     - node J and vl of ``lna_input``
     - 72
     - none
     - 72
   * - L2
     - node J and fb of ``lna_second``
     - 315
     - 35 (fb strap to C2)
     - 350
   * - LE2
     - e3 of ``lna_second`` and ground
     - 17
     - 3 (Q3 emitters)
     - 20
   * - L4
     - z and vz of ``lna_second``
     - 160
     - 11.5 (z strap, shared with the buffer input and the tilt bank)
     - 171.5

Node J joins L1, L2 and L3 outside the blocks. The z strap lies between
stage 2's port z and the node where L4 and the buffer's input meet.

The tilt bank's own z strap, from its port z to its units, is fed at the
row's centre and carries 1.4 pH, which the top level places in series with
the bank alone.

Two more drawn paths belong to the IP and not to a coil. The base bars of
Q2 run from the array to the riser of its decoupling capacitor CCB1 (8 pH,
ports b2 and cb1 of ``lna_input``), and those of Q4 to the channel of CCB2
(10 pH, ports b4 and cb2 of ``lna_second``). The top level joins each pair
through its path inductance, which was estimated as microstrip over the
substrate like the others. You must join each pair in the same way, because
the blocks leave them apart. Q4's bars also end in a series RC to ground
inside ``lna_second`` (RSNUB 28 ohm, CSNUB 0.2 pF), which damps a ring of
this line near 170 GHz and does not load the bands.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply voltage
     - 1.4 V
     - 1.5 V
     - 1.6 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - Input power per tone, without damage
     -
     -
     - -10 dBm

Every figure assumes vcc held by an ideal source. Decouple vcc on the chip
beside the amplifier, because series supply inductance without decoupling
can take the mu factor below 1.

Every HBT stays out of saturation at 1.4 V and -20 C. With -10 dBm at both
band centres and at 30 GHz, switched on at full amplitude at once, every HBT
reads under its 1.4 V collector-emitter rating at every corner in the
``stress`` bench, at the picked code pair, with every tone started at zero
phase and with the three crests lined up. The peak has not converged with
the time step. At ff_cold it is Q3 with the crests lined up, 1.37 V at the
bench's 0.03125 ps and 1.39 V at 0.015625 ps, so the margin to 1.4 V is not
shown. Each switch of the tilt bank carries Z's swing through its MIM when
it is off. Its drain peaks at about 0.7 V under the same drive, well inside
the 3.3 V rating of the thick-oxide device.

Trim procedure
--------------

The notch depth depends on the match between Q3's transconductance and the
notch branch, and the balance between the bands depends on where the tank at
Z sits against them. Both move with process and temperature, and the HBT and
MIM corners move them apart. You must therefore trim each part. Every figure
holds at the pair picked at the temperature of use. A pair held from 27 C or
-20 C to 85 C misses the 13 dB row at 36.5 GHz on slow parts, and one held
from -20 C to 85 C misses the 2 dB imbalance row on fast parts, so trim
again whenever the temperature has moved. The procedure has two steps, the
tilt code first and the depth code second, and uses only S21, so it works
the same on silicon and in simulation.

1. Set the depth code to 8. Set each of the 8 tilt codes in turn and measure
   S21 at 24.5 GHz and at 36.5 GHz. Keep the tilt code with the smallest
   difference between the two, the lower code on a tie.
2. At that tilt code, set each of the 16 depth codes in turn and measure S21
   at 24.5 GHz, at 36.5 GHz and at its lowest point between them.
3. For each depth code take the imbalance (the difference of the two
   band-centre gains), the lower band-centre gain and the rejection ratio
   (the lower band-centre gain less the lowest S21 between the bands).
4. Keep the depth codes whose imbalance is at most 2 dB and whose lower
   band-centre gain is at least 13 dB, and among them pick the code with the
   highest rejection ratio, the lower code on a tie.
5. If no depth code qualifies, keep gain first and the notch second. Take
   the codes whose band-centre gains are both at least 13 dB, of those the
   codes whose rejection ratio is at least 15 dB, and of what is left the
   code with the smallest imbalance, the lower code on a tie. Where no code
   with both gains has 15 dB of rejection, take the smallest imbalance of
   the codes with both gains. Where no code reaches 13 dB in both bands,
   take the code with the highest lower band-centre gain.

``measure/trim.py`` carries out the choices of steps 1 and 3 to 5, and every
bench that judges the trimmed amplifier runs both steps afresh, so no code is
stored for a corner. On the extracted layout it picks these code pairs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tilt code
     - Depth code
   * - tt
     - 5
     - 6
   * - ss_cold
     - 2
     - 10
   * - ss_hot
     - 0
     - 13
   * - ff_cold
     - 4
     - 1

At each corner the deepest notch lies at the picked depth code itself. The
nulls span 12 of the 15 depth steps over these corners, mostly because the
reference current is nearly flat with temperature while the transconductance
per mA falls. tt takes tilt code 5, and the slow hot corner takes the
bank's lowest code, because its passband peaks sit low with worst-case MIM
capacitors. The crossings and grid corners of ``doc/crossings.rst`` use
both ends of the bank. The Long records below give the model's picked code over
temperature at tt.

.. figure:: plot_tilt.png

   The tilt step at each corner: S21 at 24.5 GHz less S21 at 36.5 GHz at
   depth code 8 against the tilt code, with the picked code marked (extracted
   layout, ``make plots``).

Results
-------

Every figure in this section comes from the extracted layout of the drawn
blocks. One ``signoff run signoff/divnotch.toml`` simulates the extracted
netlists of the six drawn blocks (capacitance only), with the coils and the drawn path
inductances of the top level, and ``make plots`` writes the tables and the
plots below from that run's folder (``build/signoff/divnotch``, or the
folder that ``PLOTS_RUN`` names). Each table names its run folder and the
revision of the project that it was written at, and says whether the work
tree had local changes. Each corner is judged at the code pair that the
trim procedure picked there. A row judged at tt alone leaves the other corners
empty.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors, MIM capacitors, HBTs
   * - tt
     - typical
     - 1.5 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.4 V
     - -20 C
     - worst case
   * - ss_hot
     - slow
     - 1.4 V
     - 85 C
     - worst case
   * - ff_cold
     - fast
     - 1.6 V
     - -20 C
     - best case

.. include:: results.rst

The rejection ratio is the weaker band-centre gain less the lowest S21
anywhere between the bands. The rejection at 30 GHz takes S21 at 30 GHz
instead, where the blocker lies. The notch follows the MIM capacitor corner,
so at ss_cold and ss_hot it sits off 30 GHz and the blocker falls on its
slope (9.9 and 7.3 dB against the stretch goal of 15 dB). NF is referred to a 290 K
source. A blocker stronger than that of the transient row compresses the
tones further. With -30 dBm tones beside a -20 dBm blocker, the tones fall
more than 1 dB below their AC gain at ss_cold and ss_hot. The kick decay
ratio compares the output ringing 0.8 to 1.0 ns after a 2 ps input kick
with that of the first 0.2 ns, and shows that the terminated amplifier has no growing or sustained mode at any of the codes
that CI runs (every depth code at the picked tilt code, and depth codes 0
and 15 at tilt codes 0 and 7), which the mu factor alone cannot show. The
same holds for mu. The stability record under Long records takes mu at all
128 code pairs and the kick at depth codes 0 and 15 at every tilt code, once
per corner, and CI's runs rest on it. The IIP3 is the transistors' two-tone
figure at 36.5 GHz (tones at 36.25 and 36.75 GHz, -30 dBm each) at the
picked code pair. The DAC step is the smallest of 30 mismatch samples with fixed
seeds. At tt the stretch goals of 15 dB in each band and 25 dB of rejection
are met. The IIP3 stretch goal of -18 dBm is met at tt and missed at
ff_cold (-18.2 dBm).

The output is not matched to 50 ohm, and no row of the specification asks
for it. The next table gives S22 and S12 at both band centres and the current
drawn from vcc, each at the picked code of each corner, as the ``rf`` bench
printed them. The current is that of the operating point that the bench
takes at each code before its S-parameter sweep. Design the match of the
stage that follows for this S22.

.. include:: interface.rst

``make touchstone`` copies the S-parameters of all 16 depth codes at the picked tilt code at every corner
of the same run into ``build/touchstone/<corner>/``, one file for each code
(``divnotch_tt_code7.s2p``, for example). Set ``PLOTS_RUN`` to take them from
another run folder. They are Touchstone version 1 files written by ngspice,
50 ohm, from 1 to 100 GHz in 100 MHz steps, with port 1 at rf_in and port 2
at rf_out. Each file includes the 30 fF pad at both ports. Use the file of
the depth code that the trim picks at your corner, or all 16 to follow the
depth step of the trim procedure.

.. figure:: plot_s21_corners.png

   S21 at the picked code pair of each corner (extracted layout,
   ``make plots``).

.. figure:: plot_trim_tt.png

   S21 at both band centres and the rejection ratio against the depth code
   at tt, at the picked tilt code (extracted layout, ``make plots``).

.. figure:: plot_nf_s11.png

   Noise figure and S11 at the picked code pair of each corner (extracted
   layout, ``make plots``).

.. figure:: plot_model.png

   The real-number model against the transistors of the extracted layout at
   each corner, at the picked tilt code, with the six fit codes circled
   (``make plots``).

Layout
------

The six blocks are each drawn in Magic by their own script,
``layout/<block>.tcl``, over the shared procedures of ``layout/common.tcl``,
and are not yet assembled into one core. ``make layout`` writes the GDS of each block to
``build/gds/<block>.gds``, and ``make ports`` writes the tables below from
those files with ``layout/ports.py``. A port is a label that stands on a pin
shape of its own metal in the block's top cell, and every port of the block's
schematic must be drawn so. Labels on inner nets (ngate and pgate of
``lna_reference``, for example) are not ports and are left out. Positions are
the centres of the pins in microns, in the block's own GDS coordinates, and
the Edge column names the sides of the bounding box that a pin touches.

.. include:: blocks.rst

.. figure:: core_layout.png

   Active core of the six drawn blocks, without the coils
   (``make picture``).

Real-number model
-----------------

``model/divnotch_model.sv`` is a real-number SystemVerilog model of the
amplifier for receiver simulations. It gives the gain at both band centres,
at the bottom of the notch and at 30 GHz, where the blocker is expected, and
the notch depth and the input-referred noise of both passbands at the
present trim code. Its equations follow the circuit:

1. Stage-2 current from the code, ``I = I0 + code * Istep``.
2. Transconductance of Q3, ``gm = I / VT``, degenerated at the band frequency
   by an effective emitter resistance Re, ``g3 = gm / (1 + gm * Re)``.
3. Residual of the cancellation at Y, ``|g3 - k*y|``, where ``k*y`` is the
   admittance that the notch branch presents at Y.
4. In the stopband the notch branch is a series R, L and C, which are its
   Rs, L2 and C referred to Y through k, so
   ``k*y = 1 / (R + j*(w*L - 1/(w*C)))``. At the branch's resonance,
   ``w = 1/sqrt(L*C)``, this is ``1/R`` (k/Rs), and the null of the notch
   needs ``g3 = 1/R``.
5. Band gain, ``|S21| = Zt * |g3 - k*y|``, where Zt is the transimpedance
   from the current left over at Y to the output. The gain at the bottom of
   the notch takes ``k*y`` at the resonance, and the gain at 30 GHz takes it
   at 30 GHz from the same R, L and C.
6. Notch depth, the weaker band-centre gain less the gain at the bottom of
   the notch.
7. Noise factor of a passband, ``F = 1 + N1 + N2 * I / |S21|^2``, the
   stage-1 noise plus Q3's shot noise referred back through the band gain.

Each passband has its own Zt, Re and an effective ``k*y``, which also carries
the rest of the stage-1 load at that frequency, and its own N1 and N2. The
bottom of the notch and 30 GHz each have their own Zt and Re and share R, L
and C. The model holds no table of simulated results.

Its 22 parameters come from a file that the model bench writes at each
corner. The bench simulates the amplifier (extracted layout) at all 16
depth codes at the picked tilt code, fits the parameters with numpy on codes 0, 3, 6, 9, 12 and 15, and
compares the model with the transistors at every code. Codes 1, 2, 4, 5, 7,
8, 10, 11, 13 and 14 are never used in the fit. No band has more than four
free parameters, so six codes over-determine each of them. R is found where
the notch bottom nulls, the reactance at 30 GHz comes from S21 at 30 GHz,
and L and C follow from that reactance and the frequency of the deepest
notch among the fit codes. At tt (``model/params/tt.params``) the fit gives
about 9.1 ohm, 0.61 nH and 47 fF, resonant at 29.6 GHz. With k = 0.5 that
is a branch of about 4.5 ohm, 0.31 nH and 94 fF, close to the drawn L2 with
its wiring and L1 in parallel with L3 (0.39 nH) and C2 with its parasitics
(about 73 fF).

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - trim[3:0]
     - logic
     - Trim code. An unknown bit clears valid and makes every real output NaN.
   * - in_low, in_stop, in_block, in_high
     - real input
     - Wave amplitude from a 50 ohm source at 24.5 GHz, at the bottom of the
       notch, at 30 GHz and at 36.5 GHz (V).
   * - out_low, out_stop, out_block, out_high
     - real output
     - Wave amplitude into a 50 ohm load at the same frequencies (V).
   * - gain_low_db, gain_stop_db, gain_block_db, gain_high_db
     - real output
     - S21 at 24.5 GHz, at the bottom of the notch, at 30 GHz and at
       36.5 GHz (dB).
   * - notch_db
     - real output
     - Weaker band-centre gain less the gain at the bottom of the notch (dB).
   * - nf_low_db, nf_high_db
     - real output
     - Noise figure at 24.5 and 36.5 GHz (dB).
   * - noise_low, noise_high
     - real output
     - Added noise referred to the source EMF (V/sqrt(Hz)).
   * - valid
     - logic
     - High once the parameters are read and the trim code is known.

A blocker at 30 GHz must be wired to ``in_block``. The bottom of the notch
lies between 28.7 and 31.2 GHz over the corners, so ``out_stop`` can
understate what a 30 GHz blocker gets through by more than 30 dB. The
project row ``model_blocker`` holds the model's rejection at 30 GHz (the
weaker band-centre gain less ``gain_block_db``) within 2 dB of the
transistors' at every code where they reject less than 30 dB, and at 30 dB
or more where they reject more. Near the null code the model's notch is
deeper than the transistors' lowest swept point, because the model takes the
branch exactly at its resonance, while the sweep steps by 0.1 GHz. The model
is linear: it has no compression, intermodulation or frequency response
within a band. Use the transistor figures of this datasheet (IIP3 below) for
large signals.

To use the model, pass the parameter file of the corner you need as the
parameter ``PARAMETERS``. ``model/params`` holds one for each corner, and
the first line of each names the sign-off run and the revision that fitted
it. The path is relative to the directory in which you start the
simulation.

.. code-block:: systemverilog

   divnotch_model #(.PARAMETERS("model/params/tt.params")) lna (
       .trim(trim), .in_low(a_low), .in_stop(0.0), .in_block(a_block), .in_high(a_high),
       .out_low(b_low), .out_stop(), .out_block(b_block), .out_high(b_high),
       .gain_low_db(), .gain_stop_db(), .gain_block_db(), .gain_high_db(), .notch_db(),
       .nf_low_db(), .nf_high_db(), .noise_low(), .noise_high(), .valid(lna_valid));

Compile with ``iverilog -g2012``. The model reads its file at time zero and
stops the simulation with ``$fatal`` on a missing, unknown, repeated or
unreadable parameter, or on a notch branch without a positive L and C.
``model/divnotch_model_tb.sv`` is its self-checking testbench. It sweeps
every code, checks that every output is finite, that each output amplitude
equals its input times the gain at its frequency and that the notch depth
follows from the gains, and checks that an unknown trim code gives no
figures. The model bench runs it at every corner and exits non-zero on any
failed check, and ``make model`` runs it against each file in
``model/params``.

To fit the files afresh, run the model bench and collect its files with
``make model-params``. It takes the folder of a ``signoff run`` or one
folder of ``signoff sim --out`` for each corner, and refuses a run that used
the schematics or names no revision:

.. code-block:: sh

   signoff sim signoff/divnotch.toml model --corner tt --out build/model_tt
   # and likewise for ss_cold, ss_hot and ff_cold
   make model-params RUN="build/model_tt build/model_ss_cold build/model_ss_hot build/model_ff_cold"

.. include:: records.rst

Open items
----------

These rows are not met, or not built yet. Each stays in ``signoff/pending``
with its figure and reason, and ``doc/failures.rst`` records the attempts
made on it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Reason
   * - Stage-2 gain with 120 uA at two crossings (project row)
     - at least 6 dB
     - 3.59 dB at slow transistors with bcs passives, 1.4 V and 85 C, and
       4.53 dB at fast transistors, 1.4 V and 85 C, in the block's own bench
     - Heat and bcs rppd lower the stage's own gain at its lowest current.
       The row is met at the locked corners, and the amplifier meets every
       ``rf`` row at both crossings.
   * - Peak collector-emitter voltage at ff_cold against time step
     - at most 1.4 V
     - 1.39 V at 0.015625 ps (Q3, crests lined up), rising with each
       halving of the step
     - The peak has not converged to 20 mV over halvings from 0.125 ps.
       ngspice ended in 'Timestep too small' with trap at 0.015625 ps, and
       each halving doubles the run time, so CI runs at 0.03125 ps (1.37 V).
   * - Tilt bank capacitance ratio (project row tilt_span)
     - at least 2
     - 1.69 at ss_hot, on the extracted bank
     - The drawn switch, simulated finger by finger, has nearly twice the
       off capacitance of the schematic's single device, and the hot
       switch's resistance caps the on capacitance. No size of this unit
       reaches 2 at ss_hot. The amplifier's balance rows are met.
   * - Notch-frequency trim (``lna_notch``)
     - notch bottom within 0.3 GHz of 30 GHz
     - not built
     - The notch follows the MIM corner alone, from 28.4 to 31.1 GHz over
       the locked corners and the grid in the runs before the tilt bank was
       drawn. With the notch centred by hand at ss_hot, the bank's lowest
       code then left 3.09 dB of imbalance, and the drawn bank again uses
       both ends of its span, so it must be sized again with it.
   * - Rejection at 30 GHz (stretch, gates nothing)
     - at least 15 dB
     - 7.3 dB at ss_hot
     - The notch follows the MIM corner and sits off 30 GHz.
   * - IIP3 at 36.5 GHz (stretch, gates nothing)
     - at least -18 dBm
     - -18.2 dBm at ff_cold
     - Met at tt (-15.8 dBm).
