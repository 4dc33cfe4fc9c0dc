* Divnotch top level

.subckt divnotch rf_in rf_out trim0 trim1 trim2 trim3 ttrim0 ttrim1 ttrim2 vcc gnd

* stage 1 and input match
xinput rf_in lb_a b1 e1 x vl b2 cb1 ibias1 vcc gnd lna_input
xlb lb_a b1_coil gnd coil l=263p
xle1 e1_coil gnd gnd coil l=43p

* Drawn base and emitter paths of the Q1 array, centre-fed: Hammerstad
* microstrip estimate over the substrate, taken off LB and LE1
lwire_b1 b1_coil b1 6.6p
lwire_e1 e1 e1_coil 2.2p

* Q2's base bars from the array to the CCB1 riser, estimated the same way
lwire_b2 b2 cb1 8p

* dual-band load, notch branch returned to stage 2's cascode midpoint
xl3 x j gnd coil l=72p
xl1 j vl gnd coil l=72p
xl2 j fb_coil gnd coil l=315p

* stage 2, trim current into its mirror
xsecond x fb e3 z vz b4 cb2 mirror2 vcc gnd lna_second
xle2 e3_coil gnd gnd coil l=17p
xl4 z_out vz gnd coil l=160p

* Drawn paths of stage 2, estimated the same way and taken off L2, LE2 and L4:
* the fb strap from the block edge to C2, the centre-fed Q3 emitters, and the
* z strap, which the coil and the buffer share
lwire_fb fb_coil fb 35p
lwire_e3 e3 e3_coil 3p
lwire_z z z_out 11.5p

* Q4's base bars from the array to the CCB2 channel
lwire_b4 b4 cb2 10p

* tilt bank on the tank at Z: L4 at 160 pH takes up the drawn bank's fixed
* capacitance, so that its low codes still balance the slow hot corners
xtilt ttrim0 ttrim1 ttrim2 z_tilt gnd lna_tilt

* The bank's centre-fed z strap from its port to the units, estimated the same way
lwire_tilt z_out z_tilt 1.4p

* output buffer
xbuffer z_out rf_out ibias3 vcc gnd lna_buffer

* bias and trim
xreference ibias1 mirror2 ibias3 iref vcc gnd lna_reference
xdac iref trim0 trim1 trim2 trim3 mirror2 vcc gnd lna_dac

.ends divnotch
