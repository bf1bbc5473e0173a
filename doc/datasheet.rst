=====================================
Labsweet DS gain stage: datasheet
=====================================

1. Description
==============

Labsweet is a single-ended, self-calibrating derivative-superposition (DS) gain
stage on SKY130 for the receive chain of a sub-3 GHz transceiver. It takes the
signal from a 50 ohm source and drives a passive-mixer input (200 ohm in parallel
with 150 fF) from 0.3 to 2.4 GHz. A main device in strong inversion and an
auxiliary device near threshold share one cascode node, and the auxiliary
device's positive third-order transconductance (g3) cancels the main device's
negative g3. After enable, a pulse on cal_start runs a DC calibration that sets
the auxiliary bias code so that the composite DC g3 of the core crosses zero.
The calibration uses a g3 sensor built from exact slices of the core, a
comparator and a rounding successive-approximation sequencer, and ends with
cal_done 126 clock cycles after the cal_start edge.

2. Block diagram
================

The stage contains the blocks below. Every analog block is a hand-written SPICE
subcircuit on the kit's devices, and the sequencer is synthesisable
SystemVerilog.

::

  rf_in ──┬─ Cc_m ── M1 (main) ──┬── M2 (cascode) ── out ──┬─ Cout ── rf_out
          │   Rb_m               │                         ├─ RL ── vdd
          ├─ Cc_a ── M3 (aux) ───┘                         ├─ bleeder ── vdd
          │   Rb_a                                         │
          └────────────────────── Rf ── Cf ────────────────┘
  out ── out_reg ──> bleeder gate, holds out at vb_out
  iref ── bias ──> vb_main, vb_casc, vb_out, unit currents
  code ── aux_dac ──┬─ aux_replica ──> vb_aux (core)
                    └─ g3_sensor: own M3 replica, two ladders, 8 core slices 1:3:3:1
  g3_sensor ── sense ── comparator ── decision
  clk, enable, cal_start, decision ── labsweet_cal ── logic_io ──> switches, code[5:0], cal_done

3. Pins
=======

The pins of the top cell ``labsweet`` are listed below.

============ ========= ==========================================================
pin          direction function
============ ========= ==========================================================
vdd, vss     supply    1.62 to 1.98 V
rf_in        input     from a 50 ohm source, DC at vss through 10 kohm
rf_out       output    AC-coupled through 5 pF, 3 kohm to vss
iref         input     20 uA sunk from a source at vdd
clk          input     50 MHz
enable       input     high runs the stage; low turns every bias off and resets
                       the sequencer to code 32
cal_start    input     synchronised; a rising edge starts a calibration
code[5:0]    output    auxiliary bias code, 32 after reset
cal_done     output    high while the code is the result of a finished
                       calibration
============ ========= ==========================================================

A cal_start level held through reset, a pulse while enable is low and a pulse
that rises before cycle 124 of a calibration start nothing. A pulse that rises
in cycle 124 or 125 starts a new calibration as soon as cal_done has risen.

4. Operating conditions
=======================

The stage is specified over the conditions below. Every figure of sections 5 to
8 is simulated at the five corners in the last row: typical, slow silicon at
1.62 V hot with both resistor and capacitor corners and cold, and fast silicon at
1.98 V cold. The gain and the DC g3 crossing are also judged with fast and
typical silicon at 85 C at both ends of the supply, where they are least and
highest after ss_hot_lowrc (section 5).

======================== ====================================================
condition                value
======================== ====================================================
supply                   1.62 to 1.98 V
temperature              -40 to 85 C
reference current        20 uA into iref
clock                    50 MHz
source                   50 ohm
load                     200 ohm in parallel with 150 fF
tone level (IM3 figures) -25 dBm available per tone from 50 ohm
corners simulated        tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, high
                         resistors and capacitors), ss_hot_lowrc (the same
                         with them low), ss_cold (ss, 1.62 V, -40 C, high),
                         ff_cold (ff, 1.98 V, -40 C, low)
======================== ====================================================

The bias and the output level settle within 2 mV in 5.1 us after enable at
ss_cold (3.3 us at tt, 2.8 us at ff_cold), so a calibration should start no
earlier than 5 us after enable. These times come from enable transients of the
whole stage with the drawn blocks extracted, run once for this revision and not
kept as a bench.

5. Electrical characteristics
=============================

The table gives each figure at the five corners. The source column says whether
a figure comes from the schematic (S), from a simulation with the drawn DS core
and g3 sensor extracted (X, capacitance only, the other blocks schematic) or from
the model (M), and names the run that made it. Every figure marked ``.ci/run``
comes from the whole sign-off run of a clean clone of revision @REV@.

================================= ======== ======== ======== ======== ======== ======== ====== ===============
figure                            limit    tt       ss_hot   ss_hot   ss_cold  ff_cold  source run
                                                             _lowrc
================================= ======== ======== ======== ======== ======== ======== ====== ===============
voltage gain, pin to load,        >= 6     9.03     8.50     6.86     9.94     9.72     X      .ci/run, ac
0.3 to 2.4 GHz, least (dB)
S11, 0.3 to 2.4 GHz, largest (dB) <= -7    -10.36   -7.44    -9.06    -10.23   -13.82   X      .ci/run, ac
NF, 0.3 to 2.4 GHz, largest (dB)  <= 5.5   5.45     6.32     7.04     4.34     4.31     X      .ci/run, noise
least mu, 10 MHz to 20 GHz        >= 1     1.019    1.019    1.026    1.017    1.021    X      .ci/run,
                                                                                               stability
regulator phase margin (deg)      >= 45    62.2     69.2     70.9     69.3     63.0     X      .ci/run, loop
supply power, calibration idle    <= 25    23.48    ..       ..       ..       ..       X      .ci/run, power
(mW)                              at tt
================================= ======== ======== ======== ======== ======== ======== ====== ===============

The small-signal benches hold the DAC at the code nearest the core's DC g3
crossing (21, 32, 41, 16 and 22 in the order of the table). Two dots mark a
corner that the limit does not name and that was not run.

The table below gives the gain and the crossing with fast and typical silicon
at 85 C (fast with low resistors and capacitors, typical with nominal ones).

================================= ======== ========= ========= ========= ========= ====== ===============
figure                            limit    ff 1.62 V ff 1.98 V tt 1.62 V tt 1.98 V source run
================================= ======== ========= ========= ========= ========= ====== ===============
voltage gain, least (dB)          >= 6     7.65      8.14      8.30      8.76      X      .ci/run, ac
core's DC g3 crossing (code)               50.6      41.5      39.8      28.1      X      .ci/run,
                                                                                          core_sweep
crossings over codes 0 to 63      1        1         1         1         1         X      .ci/run,
                                                                                          core_sweep
================================= ======== ========= ========= ========= ========= ====== ===============

Figure 1 shows the small-signal curves at the five corners.

.. image:: img/smallsignal.png

6. Linearity
============

IM3 is always taken after a calibration, with the input terminated during the
calibration. The improvement is the difference from the same tones with the
auxiliary device turned off through its bias feed.

The table gives the two-tone figures at 2.0 and 2.1 GHz, -25 dBm available per
tone, after one whole-stage calibration (transistors and the sequencer).

================================= ======== ======== ======== ======== ======== ======== ====== ===============
figure                            limit    tt       ss_hot   ss_hot   ss_cold  ff_cold  source run
                                                             _lowrc
================================= ======== ======== ======== ======== ======== ======== ====== ===============
IM3 after the calibration (dBc)   <= -40   -69.97   -61.49   -66.66   -68.79   -71.07   X      .ci/run, im3
                                  (-45 tt)
IM3 with M3 off (dBc)                      -60.98   -56.36   -58.50   -58.12   -62.48   X      .ci/run, im3
improvement after the             >= 10    9.00     5.13     8.15     10.67    8.59     X      .ci/run, im3
calibration (dB)
tone gain after the calibration   >= 6     9.22     8.65     7.17     10.25    9.83     X      .ci/run, im3
(dB)
================================= ======== ======== ======== ======== ======== ======== ====== ===============

The calibration ends at codes 32, 35, 63, 31 and 32, far from the crossing at
most corners (section 7), so the improvement is that of those codes. At the
core's DC crossing itself the improvement is 10.2 dB at tt, 5.5 dB at ss_hot and
6.6 dB at ss_cold (``make records``, extracted core alone), and the 2 GHz IM3
minimum lies above the crossing, at codes 40, 56 and 56. Figure 2
shows IM3 against code at 2.0/2.1 GHz, with the core's DC g3 crossing marked,
from static-code runs of the extracted core. Figure 3 shows the model's IM3
against code at 0.3, 1.0 and 2.0 GHz at tt, with the transistor points at
2.0/2.1 GHz beside it. Figure 4 shows IM3 against input power from the model,
with the transistor figures at -25 dBm.

The Volterra model (``benches/model.py``, ``python/labsweet/volterra.py``) is
fitted at each corner from simulations of the core with its bias, regulator, DAC
and replica: fifth-order DC polynomials of M1, M3 and M2 in their gate, drain and
body voltages, the current into the output node, the nodes' admittances from AC
runs, and the noise currents from ``.noise`` runs. It solves the second- and
third-order currents at the mixing frequencies. Its IM3 with the auxiliary
device off is compared with a two-tone transient of the same fixture at every
corner (row model_agreement, at most 3 dB).

================================= ======== ======== ======== ======== ======== ======== ====== ===============
figure                            limit    tt       ss_hot   ss_hot   ss_cold  ff_cold  source run
                                                             _lowrc
================================= ======== ======== ======== ======== ======== ======== ====== ===============
IM3 with M3 off, model (dBc)               -61.57   -57.16   -59.06   -59.07   -62.91   M      .ci/run, model
IM3 with M3 off, transistors               -60.98   -56.29   -58.49   -58.19   -62.43   X      .ci/run, model
(dBc)
model against transistors (dB)    <= 3     0.59     0.87     0.58     0.88     0.48     M, X   .ci/run, model
IM3 at the code nearest the                -75.07   -64.58   -73.32   -67.85   -75.94   M      .ci/run, model
crossing, model (dBc)
least gain, model (dB)            >= 6     9.01     8.48     6.84     9.92     9.70     M      .ci/run, model
(own)
================================= ======== ======== ======== ======== ======== ======== ====== ===============

The model also splits the residual at the code nearest the crossing into its
paths, as fractions of M1's own g3 term at 2.0/2.1 GHz (tt, extracted core). The
direct g3 of the two gates and the output swing nearly cancel, and what is left
comes from the 100 MHz return and the mid node.

======================================== ===================
path                                     fraction at tt
======================================== ===================
direct g3, M1 and M3 gates               -1.03
output swing, drain-voltage terms        +0.89 - 0.19j
100 MHz second-order return              +0.34 + 0.14j
4.0 and 4.2 GHz second-order returns     +0.04 - 0.10j
mid node, M2's gate and body terms       +0.19 + 0.17j
======================================== ===================

At ss_hot the output-swing term rises to 1.99 against a direct term of -1.30,
which the fixed divider trim cannot follow, and the model's improvement at the
crossing is 7.4 dB there against 13.5 dB at tt. The model's IIP3 at 2.0/2.1 GHz
at tt is 12.5 dBm at code 21 and 5.8 dBm with M3 off, and between 0.3 and
2.4 GHz its IM3 at code 21 stays between -73.9 and -75.2 dBc (``make
records-model``).

.. image:: img/im3_code.png

.. image:: img/im3_code_model.png

.. image:: img/im3_power.png

7. Calibration
==============

A calibration takes 126 clock cycles (2.52 us at 50 MHz) from the cal_start edge
to cal_done: three cycles to synchronise the edge, thirteen cycles in which the
sensor powers up and its ladder sinks auto-zero, six SAR decisions of 18 cycles
each, and two cycles to close. The search rounds, because each trial decides at
the code less half an LSB. Figure 5 shows the code against time in one
calibration at tt.

.. image:: img/cal_trace.png

The accuracy figures below compare the calibrated code with the core's own DC g3
crossing.

================================= ======== ======== ======== ======== ======== ======== ====== ===============
figure                            limit    tt       ss_hot   ss_hot   ss_cold  ff_cold  source run
                                                             _lowrc
================================= ======== ======== ======== ======== ======== ======== ====== ===============
cycles, cal_start edge to         <= 128   126      126      126      126      126      X      .ci/run, cal
cal_done
calibrated code                            32       35       63       31       32       X      .ci/run, cal
core's DC g3 crossing (code)               21.29    32.25    41.35    15.91    21.50    X      .ci/run, cal
code error (LSB)                  <= 1     10.71    2.75     21.65    15.09    10.50    X      .ci/run, cal
least gain at the calibrated      >= 6     9.22     8.55     7.26     10.17    9.87     X      .ci/run, cal
code (dB)                         (own)
sensor's crossing from DC sweeps  <= 0.5   0.26     1.34     6.07     1.23     0.20     X      .ci/run, sweep
against the core's (LSB)          (own)
decision noise, one decision      <= 0.15  19.1     18.1     76.4     12.3     31.7     X      .ci/run, sweep
(LSB rms, estimate)               (own)
================================= ======== ======== ======== ======== ======== ======== ====== ===============

The calibration does not yet find the crossing. Its first decision is taken
while the sensor's turn-on still moves the core's output, and the sense node's
resistance is about 0.4 kohm instead of the 10 kohm it was sized for, so one
LSB moves the sense node by 13 to 78 uV. At ss_hot_lowrc one LSB is also four
times smaller than at ss_hot (31 against 129 nA of decision current), and the
sensor's own crossing lies 6 LSB above the core's.

The decision-noise figure is an estimate from ``.noise`` on the sensor's sense
node, because ngspice's transient is noiseless. No simulated calibration
therefore shows the code spread that noise and mismatch give in silicon.

8. Mismatch
===========

The sensor's code from DC sweeps in both ladder phases was compared with each
sample's own core crossing in 20 fixed-seed mismatch samples at tt, with the
drawn sensor extracted.

================================= ======== ==========================================
figure                            limit    20 samples at tt
================================= ======== ==========================================
sensor's crossing against the     <= 2     0.004 to 3.33, 2 samples outside 2 LSB
core's, each sample (LSB)                  (``.ci/run``, sweep)
================================= ======== ==========================================

From the kit's matching constants (``benches/sensor_split.py``, schematic at
tt) the sensed crossing spreads by about 1.04 LSB rms between parts, 0.79 of it
from the slices' M3 against the sensor's replica, so a 2 LSB bound on every one
of 20 samples leaves little room.

9. Layout
=========

The DS core and the g3 sensor are drawn by one klayout.db script each
(``layout/``) and pass DRC and LVS in their own sign-off configurations. The
sequencer is placed and routed by the stock OpenROAD flow on sky130hd. The other
blocks are schematic only.

The table gives the drawn blocks' sizes. The DS core's devices are
interdigitated, and the sensor's slices, ladders and replicas are placed in
common-centroid arrays with dummies.

================= ============== ============ ==================================
block             size (um)      area (mm2)   source
================= ============== ============ ==================================
ds_core           190 x 154      0.029        layout/ds_core.py, DRC and LVS clean
g3_sensor         395 x 410      0.162        layout/g3_sensor.py, DRC and LVS clean
labsweet_cal      71.7 x 71.7    0.0051       OpenROAD flow, sky130hd, 249 cells
================= ============== ============ ==================================

The sequencer routes with no violation. With a 5 % derate its worst setup slack
is 0.38 ns at the slow corner (ss, 1.60 V, 100 C) and 1.37 ns at the fast corner
(ff, 1.95 V, -40 C), and its worst hold slack 0.40 ns and 0.13 ns
(``.ci/run``, flow). The flow's own LVS is not run, because it fails as
installed.

.. image:: img/ds_core_layout.png

.. image:: img/g3_sensor_layout.png

10. Views delivered
===================

The views below make up the IP.

================= ===========================================================
view              contents
================= ===========================================================
SPICE             one subcircuit a block in ``spice/``, and the two levels
                  above (``labsweet_analog``, ``labsweet``)
RTL               ``rtl/labsweet_cal.sv`` (synthesisable SystemVerilog) and
                  its d_cosim wrapper
layout            ``layout/ds_core.py`` and ``layout/g3_sensor.py``
                  (klayout.db scripts that write the GDS)
digital layout    ``flow/`` (stock OpenROAD flow settings for sky130hd)
model             ``python/labsweet/volterra.py``, the Volterra model of gain,
                  S11, NF and IM3
benches           ``benches/``, run by the sign-off configurations in
                  ``signoff/``
================= ===========================================================

11. Unmet rows
==============

Every row below is still missed. Each stays on the sign-off's pending list with
its best figure and its reason.

================= ============================================= ===============================================
row               best figure                                   reason
================= ============================================= ===============================================
nf                4.31 to 7.04 dB, met at tt, ss_cold and       M1 sees 0.80 of the pin voltage, and Rf and the
                  ff_cold (limit 5.5)                           bleeder add noise at the output; at 85 C M1's
                                                                gm is lowest
im3_improvement   5.13 dB at ss_hot after the calibration       the calibration misses the crossing, and at the
                  (limit 10); met at ss_cold                    crossing the fixed divider trim cannot follow
                                                                the output-swing term at ss_hot
cal_code_error    2.8 to 21.7 LSB (limit 1)                     the sense node's resistance and the first
                                                                decision's timing (section 7)
sensor_mismatch   3.33 LSB, 2 of 20 samples outside 2 LSB       the slices' and replicas' mismatch
sensor_nominal    0.20 to 6.07 LSB (own limit 0.5)              the fifth-order shift of the two-amplitude
                                                                decision and the level replica's error; at
                                                                ss_hot_lowrc one LSB is a quarter of ss_hot's
sensor_noise      12.3 to 76.4 LSB rms, estimate (own 0.15)     the slices' channel noise against the sense
                                                                node's LSB; the floor with integration is near
                                                                1.1 LSB, and 20 pF on the sense node with
                                                                states one cycle apart gives 18 LSB at tt
================= ============================================= ===============================================
