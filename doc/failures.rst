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
