# Labsweet

Labsweet is a self-calibrating derivative-superposition (DS) gain stage on SKY130
for the receive chain of a sub-3 GHz transceiver. A cascoded common-source main
device and a weak-inversion auxiliary device share the cascode node, and a DC
calibration sets the auxiliary current so that the composite third-order
transconductance (g3) of the pair crosses zero. The calibration uses a g3 sensor
built from exact slices of the core, a comparator and a rounding successive-
approximation sequencer in SystemVerilog, which runs inside ngspice through
d_cosim and Verilator. Every block is a hand-written SPICE subcircuit on the
kit's devices.

```
 rf_in ──┬─ Cc_m ── M1 (main) ──┬── M2 (cascode) ── out ──┬─ Cout ── rf_out ── 200 ohm ∥ 150 fF
         │   Rb_m               │                         ├─ RL ── vdd
         ├─ Cc_a ── M3 (aux) ───┘                         ├─ bleeder ── vdd
         │   Rb_a                                         │
         └────────────────────── Rf ── Cf ────────────────┘
 out ── out_reg (OTA) ──> bleeder gate, holds out at vb_out
 iref ── bias ─────> vb_main, vb_casc, vb_out, unit currents
 code ── aux_dac ──┬─ aux_replica ──> vb_aux (core)
                   └─ g3_sensor: own M3 replica, two ladders, 8 core slices 1:3:3:1, drains held at the output level
 g3_sensor ── sense ── comparator ── decision
 clk, enable, cal_start, decision ── labsweet_cal (d_cosim) ── logic_io ──> switches, code[5:0], cal_done
```

The cascode M2 carries the whole pair current, and the bleeder that relieves RL sits
at the output under a small regulator. The core's DC g3 is defined at equal gate
offsets with the output held, and the capacitive dividers drive the auxiliary gate
1.14 times harder than the main gate at RF, which trims the output-swing term of the
2 GHz residual. `doc/design.rst` describes the design, `doc/design_notes.rst` the
attempts and their figures, and `doc/design_review.rst` the review findings.

## 1. Results

The figures below come from the whole sign-off run of a clean clone of revision
45310a6 (`.ci/run`, ds_core and g3_sensor extracted, the rest schematic), unless the
last column names another run. A dash is a corner that was not run.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| voltage gain, pin to load, 0.3 to 2.4 GHz (dB) | >= 6 | 6.74 | 6.03 | 7.47 | 7.50 | ac deck, extracted |
| S11, 0.3 to 2.4 GHz (dB) | <= -7 | -8.76 | -6.26 | -8.24 | -12.15 | ac deck, extracted |
| NF, source at 290 K (dB) | <= 5.5 | 6.33 | 7.36 | 5.21 | 5.06 | noise deck, extracted |
| least mu, 10 MHz to 20 GHz | >= 1 | 1.021 | 1.020 | 1.018 | 1.023 | stability deck, extracted |
| core gain on its own bench (dB) | >= 5.7 (own) | 6.79 | 6.07 | 7.51 | 7.55 | ds_core.toml, extracted |
| IM3 improvement at the DC crossing, 2.0/2.1 GHz (dB) | >= 10 | 13.7 | 8.2 | 15.7 | - | im3_paths records, extracted core |
| IM3 after the calibration, 2.0/2.1 GHz, -25 dBm a tone (dBc) | <= -40 | -72.13 | -62.26 | -63.67 | -78.82 | im3, extracted |
| IM3 with M3 off (dBc) | | -63.97 | -59.43 | -58.98 | -65.26 | im3, extracted |
| IM3 improvement after the calibration (dB) | >= 10 | 8.16 | 2.84 | 4.69 | 13.56 | im3 (codes 32, 32, 31, 33) |
| tone gain after the calibration (dB) | >= 6 | 6.90 | 6.16 | 7.42 | 7.62 | im3, extracted |
| code steps over which the composite g3 falls | 0 | 0 | 0 | 0 | 0 | sweep, extracted |
| composite g3 zero crossings, codes 0 to 63 | 1 | 1 | 1 | 1 | 1 | sweep, extracted |
| sensor code from DC sweeps against the core's crossing (LSB) | <= 0.5 (own) | 0.93 | 1.87 | 3.09 | 0.18 | sweep, extracted |
| sensor code over 20 mismatch samples at tt (LSB) | <= 2 | 3.41 (6 of 20 outside) | - | - | - | sweep, extracted |
| decision noise, estimate from .noise (LSB rms) | <= 0.15 (own) | 32.5 | 28.7 | 70.3 | 50.4 | sweep, extracted |
| calibrated code against the core's crossing (LSB) | <= 1 | 9.59 | 9.05 | 15.15 | 11.97 | cal (codes 32, 32, 31, 33) |
| cycles from cal_start to cal_done | <= 128 | 126 | 126 | 126 | 126 | cal |
| regulator phase margin (deg) | >= 45 (own) | 62.4 | 69.2 | 63.6 | 63.4 | loop deck |
| model IM3 with M3 off against the transistors (dB) | <= 3 | 0.74 | 0.89 | 0.58 | 0.60 | model (model against the extracted core) |
| model's least gain, 0.3 to 2.4 GHz (dB) | >= 6 (own) | 6.73 | 6.01 | 7.46 | 7.49 | model |
| sequencer: route violations; worst setup and hold slack, slow and fast, 5 % derate (ns) | 0; >= 0 | 0; 0.381, 0.403, 1.374, 0.133 | - | - | - | flow (stock OpenROAD flow, sky130hd) |
| supply power, calibration idle (mW) | <= 25, tt | 22.86 | - | - | - | power deck, warm start |

The calibration in transient does not yet find the crossing: with the drawn sensor it
ends at codes 31 to 33 against crossings at 21 to 46 (design notes 3.11 and 3.14: the
sense node's resistance is about 0.4 kohm instead of 10 kohm, and the first bit is taken
while the sensor's turn-on still moves the core's output). The improvement after the
calibration is that of those codes; the row at the DC crossing shows what the core gives
at the code the sensor should find. Near -75 dBc the im3 bench's 20 ns window reaches its
floor, so the improvement at tt is known to about 2 dB (design notes 5.8).

The whole CI (`bash .ci/run` on a clean clone, empty HOME) of 45310a6 took 29.0
minutes on 8 cores: 0.6 for the set-up, 24.2 for the stage's rows (the drawn blocks'
checks beside them) and 4.2 for its planted faults. Each bench's time at tt in that
run, with the others running beside it: ac 1.8 minutes, noise 1.9, stability 1.7,
im3 13.9 (its two decks at once), cal 10.2, sweep 1.7, each of the 20 mismatch samples
1.2 to 3.8, power 2.3, model 1.3, flow 2.0, loop and logic under 0.1. Design notes
5.10 give what was changed to get there from 52 minutes.

The DS core and the g3 sensor are drawn (`layout/`), pass DRC and LVS in their own
configurations (`signoff/ds_core.toml`, `signoff/g3_sensor.toml`), and every bench of
`signoff/labsweet.toml` simulates their extracted netlists. The other blocks are
schematic. Unmet rows are listed with their reasons in `signoff/pending`.

The recorded residual runs (`make records`, `doc/records/im3_paths_*.txt`, extracted
core) give the IM3 improvement at the core's DC crossing at 2.0/2.1 GHz as 13.7 dB at
tt, 8.2 dB at ss_hot and 15.7 dB at ss_cold, with the quadrature part of the residual
under 0.07 of the auxiliary-off g3 and 0.5 pF more at mid moving it by 0.06.

![IM3 against code](doc/img/im3_code.png)

![DS core layout](doc/img/ds_core_layout.png)

![g3 sensor layout](doc/img/g3_sensor_layout.png)

## 2. Pins

The pins of the top cell `labsweet` are listed below.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rf_in | input | from a 50 ohm source, DC at vss through 10 kohm |
| rf_out | output | AC-coupled through 5 pF, 3 kohm to vss, into the mixer (200 ohm in parallel with 150 fF) |
| iref | input | 20 uA sunk from a source at vdd |
| clk | input | 50 MHz |
| enable | input | high runs the stage; low turns every bias off and resets the sequencer to code 32 |
| cal_start | input | synchronised; a rising edge starts a calibration; a level held through reset, a pulse while enable is low and a pulse that rises before cycle 124 of a calibration start nothing; a pulse that rises in cycle 124 or 125 starts a new calibration as soon as cal_done has risen |
| code[5:0] | output | auxiliary bias code, 32 after reset |
| cal_done | output | high while the code is the result of a finished calibration, 126 clock cycles after the cal_start edge |

The bias and the output level need 5 us after enable (4.9 us at ss_cold, 2.7 us at tt) to
settle within 2 mV, and a calibration should start no earlier than 3 us after enable. The sequencer leaves reset on the third clk edge after enable rises.

## 3. Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog,
Yosys with read_slang, OpenROAD-flow-scripts for sky130hd (at $FLOW_HOME, for the
sequencer's flow bench), GNU make, g++, Python 3 with numpy, scipy, scikit-rf and
pytest, and a Python with the klayout module ($PYTHON_EXE) for the layout scripts. The sign-off tool
`signoff` judges every row of the specification on the benches in `benches/`.
Only its last line SIGNOFF PASS is a sign-off. While rows are unmet it ends
SIGNOFF OPEN and lists them from `signoff/pending`.

## 4. Use

On a fresh machine of this kind, from the repository root:

```
apt-get install -y python3-venv make && python3 -m venv build/venv && build/venv/bin/pip install numpy scipy scikit-rf pytest && PATH=$PWD/build/venv/bin:$PATH make demo
```

runs the main job: it builds the sequencer library, calibrates the whole stage at
the typical corner and measures two-tone IM3, printing the code, the tone power
at the pin, the gain and IM3 with and without the auxiliary device.

```
bash .ci/run
```

installs what the tests use and runs `make test`: the measurement package's
pytest tests, then `signoff run` on every configuration in `signoff/`, then the
pending list.

`make records CORNER=tt` runs the recorded runs that are too long for CI (IM3
against code at 0.3, 1.0 and 2.0 GHz with the DC crossing marked, and the residual's
diagnostic runs, on the extracted core; a calibration with cal_start rising together
with enable), whose results go to `doc/records/`. `make records-cal` records the code
during one calibration and `make records-model` the model's IM3 against frequency,
input power and code; `python3 doc/smallsignal.py RUN` writes the gain, S11 and NF
records from a sign-off run's folder, and `python3 doc/plots.py` draws the
datasheet's plots from the records. `python3 benches/crossings.py` runs each block's
shortest bench at the crossings of the specification's ranges.

The datasheet is `doc/datasheet.rst`.

## 5. Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and the two levels above (labsweet_analog, labsweet) |
| layout/ | one klayout.db script for each drawn block (ds_core, g3_sensor) |
| rtl/ | sequencer and its d_cosim wrapper, Makefile for the Verilator library |
| benches/ | sign-off benches: plain decks (ac, noise, stability, power, loop) with post scripts, Python drivers for the searches (sweep, cal, im3, model), the flow and logic scripts, DC fixture |
| flow/ | OpenROAD flow settings, constraints and timing script for the sequencer |
| python/labsweet/ | measurement code (two-tone FFT, noise figure, S11, mu) and the Volterra model |
| tests/ | pytest tests, logic testbenches, test inputs (cases) and planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design description, design review, design notes, records |
