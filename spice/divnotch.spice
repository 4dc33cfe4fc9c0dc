* Divnotch top level

.subckt divnotch rf_in rf_out trim0 trim1 trim2 trim3 vcc gnd

* stage 1 and input match
xinput rf_in lb_a b1 e1 x vl ibias1 vcc gnd lna_input
xlb lb_a b1 gnd coil l=270p
xle1 e1 gnd gnd coil l=45p

* dual-band load, notch branch returned to stage 2's cascode midpoint
xl3 x j gnd coil l=98p
xl1 j vl gnd coil l=75p
xl2 j fb gnd coil l=200p

* stage 2, trim current into its mirror
xsecond x fb e3 z mirror2 vcc gnd lna_second
xle2 e3 gnd gnd coil l=20p
xl4 z vcc gnd coil l=220p

* output buffer
xbuffer z rf_out ibias3 vcc gnd lna_buffer

* bias and trim
xreference ibias1 mirror2 ibias3 iref vcc gnd lna_reference
xdac iref trim0 trim1 trim2 trim3 mirror2 vcc gnd lna_dac

.ends divnotch
