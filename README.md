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
@REV@ (`.ci/run`, ds_core and g3_sensor extracted, the rest schematic), unless the
last column names another run. A dash is a corner that was not run.

| figure | limit | tt | ss_hot | ss_hot_lowrc | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|---|
| voltage gain, pin to load, 0.3 to 2.4 GHz (dB) | >= 6 | 9.03 | 8.50 | 6.86 | 9.94 | 9.72 | ac deck, extracted |
| S11, 0.3 to 2.4 GHz (dB) | <= -7 | -10.36 | -7.44 | -9.06 | -10.23 | -13.82 | ac deck, extracted |
| NF, source at 290 K (dB) | <= 5.5 | 5.45 | 6.32 | 7.04 | 4.34 | 4.31 | noise deck, extracted |
| least mu, 10 MHz to 20 GHz | >= 1 | 1.019 | 1.019 | 1.026 | 1.017 | 1.021 | stability deck, extracted |
| core gain on its own bench (dB) | >= 5.7 (own) | 9.07 | 8.54 | 6.90 | 9.99 | 9.76 | ds_core.toml, extracted |
| IM3 after the calibration, 2.0/2.1 GHz, -25 dBm a tone (dBc) | <= -40 | -69.97 | -61.49 | -66.66 | -68.79 | -71.07 | im3, extracted |
| IM3 with M3 off (dBc) | | -60.98 | -56.36 | -58.50 | -58.12 | -62.48 | im3, extracted |
| IM3 improvement after the calibration (dB) | >= 10 | 9.00 | 5.13 | 8.15 | 10.67 | 8.59 | im3 (codes 32, 35, 63, 31, 32) |
| tone gain after the calibration (dB) | >= 6 | 9.22 | 8.65 | 7.17 | 10.25 | 9.83 | im3, extracted |
| least gain at the calibrated code (dB) | >= 6 (own) | 9.22 | 8.55 | 7.26 | 10.17 | 9.87 | cal, extracted |
| code steps over which the composite g3 falls | 0 | 0 | 0 | 0 | 0 | 0 | sweep, extracted |
| composite g3 zero crossings, codes 0 to 63 | 1 | 1 | 1 | 1 | 1 | 1 | sweep, extracted |
| core's DC g3 crossing (code) | | 21.29 | 32.25 | 41.35 | 15.91 | 21.50 | sweep, extracted |
| sensor code from DC sweeps against the core's crossing (LSB) | <= 0.5 (own) | 0.26 | 1.34 | 6.07 | 1.23 | 0.20 | sweep, extracted |
| sensor code over 20 mismatch samples at tt (LSB) | <= 2 | 3.33 (2 of 20 outside) | - | - | - | - | sweep, extracted |
| decision noise, estimate from .noise (LSB rms) | <= 0.15 (own) | 19.1 | 18.1 | 76.4 | 12.3 | 31.7 | sweep, extracted |
| calibrated code against the core's crossing (LSB) | <= 1 | 10.71 | 2.75 | 21.65 | 15.09 | 10.50 | cal (codes 32, 35, 63, 31, 32) |
| cycles from cal_start to cal_done | <= 128 | 126 | 126 | 126 | 126 | 126 | cal |
| regulator phase margin (deg) | >= 45 (own) | 62.2 | 69.2 | 70.9 | 69.3 | 63.0 | loop deck |
| model IM3 with M3 off against the transistors (dB) | <= 3 | 0.59 | 0.87 | 0.58 | 0.88 | 0.48 | model (model against the extracted core) |
| model's least gain, 0.3 to 2.4 GHz (dB) | >= 6 (own) | 9.01 | 8.48 | 6.84 | 9.92 | 9.70 | model |
| sequencer: route violations; worst setup and hold slack, slow and fast, 5 % derate (ns) | 0; >= 0 | 0; 0.381, 0.403, 1.374, 0.133 | - | - | - | - | flow (stock OpenROAD flow, sky130hd) |
| supply power, calibration idle (mW) | <= 25, tt | 23.48 | - | - | - | - | power deck, warm start |

Fast and typical silicon at 85 C lie outside the locked corners, and the same
run judges the gain and the crossing there in rows of the project's own
(gain_hot, g3_rising_hot, g3_one_crossing_hot), with the fast corner's low
resistors and the typical corner's nominal ones.

| figure | limit | ff, 1.62 V | ff, 1.98 V | tt, 1.62 V | tt, 1.98 V | run |
|---|---|---|---|---|---|---|
| voltage gain, 0.3 to 2.4 GHz (dB) | >= 6 | 7.65 | 8.14 | 8.30 | 8.76 | ac deck, extracted |
| core's DC g3 crossing (code), one crossing, rising | | 50.59 | 41.48 | 39.84 | 28.09 | core_sweep, extracted |

`doc/records/crossings.txt` (written by `benches/crossings.py`, schematic) runs each
block's shortest bench at the crossings of the specification's ranges: the gain is
7.3 dB or more, the crossing lies between codes 14.9 and 51.6, and the regulator keeps
54.9 degrees of phase margin or more at all seven.

The calibration in transient does not yet find the crossing: with the drawn sensor
it ends at codes 31 to 35 at four corners and at 63 at ss_hot_lowrc, against
crossings at 16 to 41 (design notes 3.11 and 3.14: the sense node's resistance is
about 0.4 kohm instead of 10 kohm, and the first bit is taken while the sensor's
turn-on still moves the core's output). The improvement after the calibration is
that of those codes.

The whole CI (`bash .ci/run` on a clean clone, empty HOME) of @REV@ took @CIMIN@
minutes on 8 cores.

The DS core and the g3 sensor are drawn (`layout/`), pass DRC and LVS in their own
configurations (`signoff/ds_core.toml`, `signoff/g3_sensor.toml`), and every bench of
`signoff/labsweet.toml` simulates their extracted netlists. The other blocks are
schematic. Unmet rows are listed with their reasons in `signoff/pending`.

The recorded residual runs (`make records`, `doc/records/im3_paths_*.txt`, extracted
core) give the IM3 improvement at the core's DC crossing at 2.0/2.1 GHz as 10.2 dB at
tt, 5.5 dB at ss_hot and 6.6 dB at ss_cold. The 2 GHz IM3 minimum lies above the
crossing (codes 40, 56 and 56), because the output-swing term that the divider trim
cancels grew with the gain (design notes 1.14).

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

The bias and the output level settle within 2 mV in 5.1 us after enable at ss_cold (3.3 us
at tt, 2.8 us at ff_cold; enable transients of the whole stage, drawn blocks extracted, run
once for this revision and not kept as a bench), so a calibration should start no earlier
than 5 us after enable. The sequencer leaves reset on the third clk edge after enable rises.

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
