Divnotch lna_reference testbench

* Nominal values of RCORE and of RSENSE, which equals RKICK. Only their ratio
* enters the start-up share, and it holds at every resistor corner.
.csparam r_core=1901
.csparam r_sense=21067

* ramp the supply, one copy of the block on each ramp
vfast vcc_fast 0 pwl(0 0 1u {vdd})
vslow vcc_slow 0 pwl(0 0 100u {vdd})
vsupply_fast vcc_fast block_vcc_fast 0
vsupply_slow vcc_slow block_vcc_slow 0
xfast ibias1_fast ibias2_fast ibias3_fast iref_fast block_vcc_fast 0 lna_reference
xslow ibias1_slow ibias2_slow ibias3_slow iref_slow block_vcc_slow 0 lna_reference

* Self-heating is off in the bench HBTs. ngspice's VBIC can pass NaN to its
* temperature limiter after a long time step and stop the run, and the few
* millivolts of VBE that self-heating moves do not matter to a current source.

* load with the stage-1 mirror diodes
vmeter1_fast ibias1_fast diode1_fast 0
xq1_fast diode1_fast diode1_fast 0 0 npn13G2 Nx=1 selft=0
vmeter1_slow ibias1_slow diode1_slow 0
xq1_slow diode1_slow diode1_slow 0 0 npn13G2 Nx=1 selft=0

* load with the stage-2 mirror diodes
vmeter2_fast ibias2_fast diode2_fast 0
xq2_fast diode2_fast diode2_fast 0 0 npn13G2 Nx=1 selft=0
vmeter2_slow ibias2_slow diode2_slow 0
xq2_slow diode2_slow diode2_slow 0 0 npn13G2 Nx=1 selft=0

* load with the buffer replicas, 1.5 kOhm of rppd in the emitter
vmeter3_fast ibias3_fast replica_fast 0
xq3_fast replica_fast replica_fast emitter_fast 0 npn13G2 Nx=1 selft=0
xre_fast emitter_fast 0 0 rppd w=1e-6 l=5.5e-6 m=1 b=0
vmeter3_slow ibias3_slow replica_slow 0
xq3_slow replica_slow replica_slow emitter_slow 0 npn13G2 Nx=1 selft=0
xre_slow emitter_slow 0 0 rppd w=1e-6 l=5.5e-6 m=1 b=0

* load with the DAC reference diodes, an always-on switch and one unit as in lna_dac
xswitch_fast dac_source_fast 0 vcc_fast vcc_fast sg13_hv_pmos w=5u l=0.5u ng=1 m=1
xdiode_fast dac_gate_fast dac_gate_fast dac_source_fast vcc_fast sg13_hv_pmos w=20u l=2u ng=2 m=1
vmeter4_fast dac_gate_fast iref_fast 0
xswitch_slow dac_source_slow 0 vcc_slow vcc_slow sg13_hv_pmos w=5u l=0.5u ng=1 m=1
xdiode_slow dac_gate_slow dac_gate_slow dac_source_slow vcc_slow sg13_hv_pmos w=20u l=2u ng=2 m=1
vmeter4_slow dac_gate_slow iref_slow 0

.control
set num_threads=1
option method=gear
tran 200n 150u

* read both copies 49 us after the slow ramp ends
foreach ramp fast slow
  meas tran current1 find i(vmeter1_$ramp) at=149u
  meas tran current2 find i(vmeter2_$ramp) at=149u
  meas tran current3 find i(vmeter3_$ramp) at=149u
  meas tran current4 find i(vmeter4_$ramp) at=149u
  meas tran supply find i(vsupply_$ramp) at=149u
  meas tran core_v find v(x{$ramp}.core_sense) at=149u
  meas tran sense_v find v(x{$ramp}.startup_sense) at=149u
  meas tran kick_v find v(x{$ramp}.startup_kick) at=149u
  echo "ramp: $ramp"
  let ibias1_ua = current1 * 1e6
  let ibias2_ua = current2 * 1e6
  let ibias3_ua = current3 * 1e6
  let iref_ua = current4 * 1e6
  let core_ua = core_v / r_core * 1e6
  let startup_pct = 100 * (sense_v + kick_v) / r_sense / (core_v / r_core)
  let supply_ua = (supply - current1 - current2 - current3) * 1e6
  print ibias1_ua ibias2_ua ibias3_ua iref_ua core_ua startup_pct supply_ua
end
.endc

.end
