# Divnotch

Divnotch is a concurrent dual-band low-noise amplifier IP for IHP SG13G2. It amplifies 24.5 GHz and 36.5 GHz at the same time and rejects the stopband between them, for a K/Ka-band radar and 5G receiver. Its second stage carries an inductor-feedback dual-band load: the notch capacitor C2 returns to the cascode midpoint Y of stage 2, so that stage's inverting gain cancels the stopband current that the notch branch feeds forward and deepens the notch far below what Q = 12 coils give alone. A 4-bit current DAC on stage 2's bias mirror trims the cancellation, and a 3-bit bank of switched capacitors on the tank at Z trims the balance between the bands. The supply is 1.5 V (1.4 to 1.6 V) over -20 to 85 C.

```
           pad                lna_input                         lna_second                          lna_buffer
 rf_in ──┤30 fF├── CIN ── LB ──┐                      ┌── CM2 ── Q3 ──┐ Y                  ┌── CB ── Q5 (EF) ── COUT ── rf_out
                            Q1 ┴ LE1            X     │          LE2  Q4 ──── Z ──────────┤        replica bias
                            Q2 (cascode) ────────●────┘                │     L4 ∥ RL to vz, lna_tilt to ground
                                                 │ L3                  │ C2 (notch return to Y)
                                                 J ──────── L2 ───────┘
                                                 │ L1
                                          vl = VCC - 0.32 V (rppd, 3 pF MIM)

 lna_reference (sg13_hv beta multiplier, start-up) ──► stage-1 mirror, stage-2 mirror, buffer replica, DAC reference
 lna_dac (trim3..trim0, sg13_hv sources) ──► stage-2 mirror input: the code sets the current that Q3 and Q4 share
 lna_tilt (ttrim2..ttrim0, MIM over sg13_hv switches) ──► capacitance on Z: the code moves the tank between the bands
```

Every block is drawn in Magic by its own script, `layout/<block>.tcl`, which sources the drawing procedures shared by all of them from `layout/common.tcl`. Coils stay lumped models outside the drawn blocks, and the inductance of the drawn paths between the device arrays and the block edges (about 2 to 35 pH each) is carried as explicit elements in `spice/divnotch.spice`, taken off the coils that they sit in series with. The base bars of the two cascode devices end at ports of their own, and the top level joins them to their decoupling nodes through their estimated inductance.

![Active core](doc/core_layout.png)

The user guide, with the ports, the trim procedure, the results per corner and the real-number model, is the [datasheet](doc/datasheet.rst).

## Commands

```
make          # install the Python packages, netlist the schematics, draw the core, then simulate the amplifier at typical
make check    # run the model testbench and the tests, then signoff run on each configuration in signoff/
```

`make check` is what continuous integration runs (`.ci/run`, which also installs the Python packages of `requirements.txt`). It needs the sign-off command `signoff`, which judges every row of the specification from the project's benches. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints. In that run the amplifier's configuration and five of the six block configurations end in `SIGNOFF PASS`. `lna_tilt` ends in `SIGNOFF OPEN`, because its own row tilt_span misses at ss_hot (1.69 against 2 on the extracted bank), which stands in `signoff/pending` with three recorded attempts (`doc/failures.rst`). The rows of `signoff/pending` under the project's own keys (the crossings, the stress bench's time step and the notch-frequency bank, which is not built yet) are not judged by `signoff`, and the IP is not released while any row stands there.

A whole `.ci/run` on a clean clone with an empty HOME took 80 CPU-minutes (4,729 s of user and 56 s of system time from `/usr/bin/time`, children included) and 11.9 minutes on an 8-core machine, at revision 0102e17, and passed; its amplifier run gave the same `values.csv`, figure for figure, as the `make check` at revision fc586bc that the results below come from. The 120 mismatch samples of the `dac` deck and the transients of `kick` and `stress` take most of it. Each bench runs once per corner: a drawn block's own configuration holds that block's rows, and the amplifier's holds the rest. Every bench that judges the trimmed amplifier runs both steps of the trim afresh, and no code pair is stored. The command benches start every operating point near the bias and merge the parallel fingers of each extracted MOS into one instance with `m`, which is exact while no mismatch is drawn (`benches/amp.py`).

`make` prints the figures of the `rf` and `tran` benches at tt. It took 1.2 minutes (75 CPU-seconds) on a fresh clone of revision e5436b4 with an empty HOME on an 8-core machine, most of it in the two benches, which run one after the other.

`make layout` writes the GDS of the six blocks under `build/gds/`, one Magic session a block, `make picture` draws `doc/core_layout.png` from them and `make ports` writes their sizes and port positions into `doc/blocks.rst`. `make model` runs the real-number model's testbench in Icarus Verilog against the parameter file of each corner in `model/params/`, and `make model-params RUN=build/signoff/divnotch` writes those files from a sign-off run. `make plots` draws the datasheet's plots and writes its results tables (`doc/results.rst`, `doc/interface.rst`) from the last `signoff run` of the amplifier, and `make touchstone` copies that run's S-parameters of every code and corner into `build/touchstone/`. `make records` runs the long records outside CI (the model over temperature, IIP3 and junction stress against code, and mu and the kick over every pair of tilt and depth codes) into `doc/records.rst`, and `python3 doc/crossings.py` runs the corner crossings into `doc/crossing_results.rst`.

Other tools used as installed: xschem with the kit's xschemrc, ngspice 45 with the kit's OSDI models, Magic with the kit's magicrc, KLayout and Netgen (through `signoff`), Icarus Verilog 13, Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest and KLayout's Python module (`klayout`, read by `layout/ports.py` and its test). scipy is imported directly by the tone measurement and is pinned beside scikit-rf, which also depends on it.

## Results

Every figure below comes from the extracted layout of the six blocks: `signoff` simulates the extracted netlists (capacitance only) with the coils and path inductances of the top level, and its table marks every row met, none on the schematic. The figures are those of the `signoff run signoff/divnotch.toml` of `make check` at revision fc586bc, rounded as in the datasheet's results table (`doc/results.rst`), which names the run folder. Each corner is judged at the code pair (tilt, depth) that the trim procedure picked there: 5 and 6 at tt, 2 and 10 at ss_cold, 0 and 13 at ss_hot, and 4 and 1 at ff_cold.

| Figure | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| S21 at 24.5 GHz | at least 13 dB | 17.0 dB | 14.9 dB (ss_hot) | rf |
| S21 at 36.5 GHz | at least 13 dB | 17.3 dB | 13.4 dB (ss_hot) | rf |
| Gain imbalance | at most 2 dB | 0.30 dB | 1.46 dB (ss_hot) | rf |
| Rejection ratio | at least 15 dB | 44.5 dB | 38.9 dB (ss_hot) | rf |
| Rejection at 30 GHz (stretch) | at least 15 dB | 25.2 dB | 7.3 dB (ss_hot), not met | rf |
| NF at 24.5 GHz | at most 5.5 dB | 2.54 dB | 3.77 dB (ss_hot) | rf |
| NF at 36.5 GHz | at most 5.5 dB | 3.30 dB | 4.83 dB (ss_hot) | rf |
| S11 at 24.5 GHz | at most -7 dB | -10.0 dB | -9.6 dB (ss_hot) | rf |
| S11 at 36.5 GHz | at most -7 dB | -9.4 dB | -8.8 dB (ss_hot) | rf |
| Lowest mu, 1 to 100 GHz, CI's code pairs | at least 1 | 1.017 | 1.011 (ff_cold) | rf |
| Kick decay ratio, CI's code pairs | at most 0.1 | 0.0043 | 0.0051 (ss_hot) | kick |
| Transient against AC gain, -40 dBm tones, -25 dBm blocker | at most 1 dB | 0.24 dB | 0.48 dB (ss_cold) | tran |
| IIP3 at 36.5 GHz (stretch) | at least -18 dBm | -15.8 dBm | -18.2 dBm (ff_cold), not met | twotone |
| Supply power, code 15 | at most 55 mW | 33.0 mW | (tt only) | startup |
| Highest HBT base-collector voltage | at most 0.4 V | 0.32 V | 0.35 V (ss_hot) | startup |
| Peak HBT collector-emitter voltage at -10 dBm | at most 1.4 V | 1.22 V | 1.37 V (ff_cold) | stress |
| Peak HBT collector-base voltage at -10 dBm | at most 3.8 V | 0.74 V | 0.92 V (ff_cold) | stress |
| Peak HBT emitter-base reverse voltage at -10 dBm | at most 1 V | -0.09 V | -0.04 V (ff_cold) | stress |
| Start-up supply ratio | at least 0.95, at most 1.05 | 1.00 | 1.00 (tt) | startup |
| Smallest DAC step, 30 mismatch samples | at least 0.5 LSB | 0.96 LSB | 0.95 LSB (ss_cold) | dac |
| Model against transistors, all 16 depth codes | at most 1 dB | 0.003 dB | 0.003 dB (tt) | model |
| Model rejection at its own picked code | at least 15 dB | 73.5 dB | 50.4 dB (ss_cold) | model |
| Model 30 GHz rejection miss, all 16 depth codes | at most 2 dB | 0.12 dB | 0.12 dB (tt) | model |

Every locked row holds at every corner. CI takes mu and the kick at every depth code of the picked tilt code and at depth codes 0 and 15 at tilt codes 0 and 7. `make records` takes mu at all 128 code pairs and the kick at depth codes 0 and 15 at every tilt code, at each corner (`doc/records.rst`). At full drive every HBT reads under its 1.4 V collector-emitter rating at every corner in the `stress` bench, at the picked code pair, with every tone started at zero phase and with the three crests lined up. The peak has not converged with the time step. At ff_cold it is Q3 with the crests lined up, 1.37 V at the bench's 0.03125 ps and 1.39 V at 0.015625 ps, so the margin to 1.4 V is not shown. Five of the six block configurations end in `SIGNOFF PASS`, and `lna_tilt` in `SIGNOFF OPEN` on its capacitance ratio at ss_hot. Two stretch rows miss: the rejection at 30 GHz at ss_cold and ss_hot, where the notch follows the MIM corner off 30 GHz, and the IIP3 at ff_cold. The crossings of supply, temperature and corner models that no locked corner covers, and a grid of each HBT corner with each MIM corner, are run outside CI (`doc/crossings.rst`). With the drawn tilt bank, the imbalance holds at 2 dB or less with S21 at 13 dB or more at every crossing and grid corner. The stage-2 gain at two crossings, the bank's ratio at three crossings and the stress bench's time step stand in `signoff/pending` with their figures and reasons, as does the notch-frequency trim, which is not built yet. `build/signoff/divnotch/report.json` holds every figure of a run.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | xschem schematics and symbols of the six leaf blocks |
| `layout/` | one Magic script a block (`lna_input.tcl` and the rest) over `common.tcl`, `picture.py`, which draws `doc/core_layout.png`, and `ports.py`, which writes `doc/blocks.rst` |
| `spice/divnotch.spice` | hand-written top level: the blocks, the coils and the drawn path inductances |
| `spice/coil.spice` | lumped coil, Q = 12 at 30 GHz, shunt capacitance at each end |
| `benches/` | ngspice decks, among them each block's own bench, and the command benches (`rf.py`, `kick.py`, `tran.py`, `twotone.py`, `stress.py`, `model.py`, and `stability.py` for the record) with their shared code (`amp.py`) |
| `model/` | real-number SystemVerilog model of the amplifier, its self-checking testbench, and the parameter file of each corner (`params/`, generated by `make model-params`) |
| `measure/` | S-parameter, noise, tone, kick, stress, bias and trim measurements, the merging of parallel MOS fingers, and the model's equations and fit |
| `tests/` | pytest tests of `measure/`, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration of the amplifier (`divnotch.toml`), one configuration of kind analog for each drawn block with that block's own bench and rows, the locked limits and the open items |
| `doc/` | datasheet with its plots, results and interface tables, block and port table and long records (and the scripts that make them), design review, design failures, corner crossings and the layout picture |

## Trim

The trim procedure (`measure/trim.py`) has two steps and reads only S21. First, at depth code 8, it sets each of the 8 tilt codes and keeps the one whose S21 at 24.5 and 36.5 GHz differ least, the lower code on a tie. Then, at that tilt code, it sweeps the 16 depth codes and reads S21 at both band centres and the lowest S21 between them. Among the depth codes whose imbalance is at most 2 dB and whose lower band-centre gain is at least 13 dB it picks the highest rejection ratio, the lower code on a tie. If no code qualifies it keeps gain first and the notch second: of the codes with both band-centre gains at least 13 dB it takes those with at least 15 dB of rejection, and of those the smallest imbalance, the lower code on a tie. Where no code has 15 dB of rejection it takes the smallest imbalance of the codes with the gain, and where no code has 13 dB in both bands, the highest lower band-centre gain. Every bench that judges the trimmed amplifier runs both steps afresh.
