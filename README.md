# Divnotch

Divnotch is a concurrent dual-band low-noise amplifier IP for IHP SG13G2. It amplifies 24.5 GHz and 36.5 GHz at the same time and rejects the stopband between them, for a K/Ka-band radar and 5G receiver. Its second stage carries an inductor-feedback dual-band load: the notch capacitor C2 returns to the cascode midpoint Y of stage 2, so that stage's inverting gain cancels the stopband current that the notch branch feeds forward and deepens the notch far below what Q = 12 coils give alone. A 4-bit current DAC on stage 2's bias mirror trims the cancellation. The supply is 1.5 V (1.4 to 1.6 V) over -20 to 85 C.

```
           pad                lna_input                         lna_second                          lna_buffer
 rf_in ──┤30 fF├── CIN ── LB ──┐                      ┌── CM2 ── Q3 ──┐ Y                  ┌── CB ── Q5 (EF) ── COUT ── rf_out
                            Q1 ┴ LE1            X     │          LE2  Q4 ──── Z ──────────┤        replica bias
                            Q2 (cascode) ────────●────┘                │     L4 ∥ RL
                                                 │ L3                  │ C2 (notch return to Y)
                                                 J ──────── L2 ───────┘
                                                 │ L1
                                          vl = VCC - 0.26 V (rppd, 3 pF MIM)

 lna_reference (sg13_hv beta multiplier, start-up) ──► stage-1 mirror, stage-2 mirror, buffer replica, DAC reference
 lna_dac (trim3..trim0, sg13_hv sources) ──► stage-2 mirror input: the code sets the current that Q3 and Q4 share
```

## Commands

```
make          # netlist the schematics, then simulate the whole amplifier at typical and print its figures
make check    # the tests, then signoff run on each configuration in signoff/
```

`make check` is what continuous integration runs (`.ci/run`, which also installs the Python packages of `requirements.txt`). It needs the sign-off command `signoff`, which judges every row of the specification from the project's benches. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.

Other tools used as installed: xschem with the kit's xschemrc, ngspice 45 with the kit's OSDI models, Python 3.11 with numpy, scipy, scikit-rf and pytest. scipy is imported directly by the tone measurement and is pinned beside scikit-rf, which also depends on it.

## Results

Every figure below comes from the schematic, because no layout is drawn yet. They are the typical-corner values (tt, 1.5 V, 27 C) of one whole `signoff run signoff/divnotch.toml` in a clean clone, at the code that the trim procedure picked there (code 7).

| Figure | Limit | Result | Bench |
|---|---|---|---|
| S21 at 24.5 GHz | at least 13 dB | 20.1 dB | rf |
| S21 at 36.5 GHz | at least 13 dB | 20.4 dB | rf |
| Gain imbalance | at most 2 dB | 0.27 dB | rf |
| Rejection ratio | at least 15 dB | 47.1 dB | rf |
| NF at 24.5 GHz | at most 5.5 dB | 2.09 dB | rf |
| NF at 36.5 GHz | at most 5.5 dB | 2.77 dB | rf |
| S11 at 24.5 GHz | at most -7 dB | -11.6 dB | rf |
| S11 at 36.5 GHz | at most -7 dB | -15.8 dB | rf |
| Lowest mu, 1 to 100 GHz, all codes | above 1 | 1.017 | rf |
| Kick decay ratio, all codes | at most 0.1 | 3.8e-5 | kick |
| Transient against AC gain | at most 1 dB | 0.23 dB | tran |
| Supply power, code 15 | at most 55 mW | 28.9 mW | startup |
| Highest HBT base-collector voltage | at most 0.4 V | 0.26 V | startup |
| Start-up supply ratio | 0.95 to 1.05 | 1.00 | startup |
| Peak HBT collector-emitter voltage at -10 dBm | at most 1.4 V | 1.98 V, not met | stress |
| IIP3 at 36.5 GHz (stretch) | at least -18 dBm | -17.3 dBm | twotone |

The same run judges every row at ss_cold, ss_hot and ff_cold as well. There every row is met except the gain imbalance (5.1 dB at ff_cold, 3.3 dB at ss_cold) and the peak collector-emitter voltage (2.38 V at ff_cold). The model agreement row waits for the model. `signoff/pending` lists these with their reasons, and `build/signoff/divnotch/report.json` holds every figure of a run.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | xschem schematics and symbols of the five leaf blocks |
| `spice/divnotch.spice` | hand-written top level: the blocks and the coils |
| `spice/coil.spice` | lumped coil, Q = 12 at 30 GHz, shunt capacitance at each end |
| `benches/` | ngspice decks and the command benches (`rf.py`, `tran.py`, `twotone.py`) |
| `measure/` | S-parameter, noise, tone, kick and trim measurements |
| `tests/` | pytest tests of `measure/`, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review and design failures |

## Trim

At each corner the trim procedure (`measure/trim.py`) sweeps the 16 codes and reads S21 at 24.5 and 36.5 GHz and the lowest S21 between them. Among the codes whose imbalance is at most 2 dB and whose lower band-centre gain is at least 13 dB it picks the highest rejection ratio, the lower code on a tie. If no code qualifies it picks the smallest imbalance. Every bench that judges the trimmed amplifier runs it afresh.
