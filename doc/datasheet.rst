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
8 is simulated at the corners in the last row, which pair each process extreme
with the supply and temperature that are worst for it.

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
                         resistors and capacitors), ss_cold (ss, 1.62 V,
                         -40 C, high), ff_cold (ff, 1.98 V, -40 C, low)
======================== ====================================================

The bias and the output level settle within 2 mV in 5 us after enable (4.9 us at
ss_cold, 2.7 us at tt), so a calibration should start no earlier than 3 us after
enable.

5. Electrical characteristics
=============================

The table gives each figure at the four corners. The source column says whether
a figure comes from the schematic (S), from a simulation with the drawn DS core
and g3 sensor extracted (X, capacitance only, the other blocks schematic) or from
the model (M), and names the run that made it. Every figure marked ``.ci/run``
comes from the whole sign-off run of a clean clone of revision 45310a6.

================================= ======== ======== ======== ======== ======== ====== ===============
figure                            limit    tt       ss_hot   ss_cold  ff_cold  source run
================================= ======== ======== ======== ======== ======== ====== ===============
voltage gain, pin to load,        >= 6     6.74     6.03     7.47     7.50     X      .ci/run, ac
0.3 to 2.4 GHz, least (dB)
S11, 0.3 to 2.4 GHz, largest (dB) <= -7    -8.76    -6.26    -8.24    -12.15   X      .ci/run, ac
NF, 0.3 to 2.4 GHz, largest (dB)  <= 5.5   6.33     7.36     5.21     5.06     X      .ci/run, noise
least mu, 10 MHz to 20 GHz        >= 1     1.021    1.020    1.018    1.023    X      .ci/run,
                                                                                      stability
regulator phase margin (deg)      >= 45    62.4     69.2     63.6     63.4     X      .ci/run, loop
supply power, calibration idle    <= 25    22.86    ..       ..       ..       X      .ci/run, power
(mW)                              at tt
================================= ======== ======== ======== ======== ======== ====== ===============

The small-signal benches hold the DAC at the code nearest the core's DC g3
crossing (22, 41, 46 and 21 in the order of the table). Two dots mark a corner
that the limit does not name and that was not run.

Figure 1 shows the small-signal curves at the four corners.

.. image:: img/smallsignal.png

6. Linearity
============

IM3 is always taken after a calibration, with the input terminated during the
calibration. The improvement is the difference from the same tones with the
auxiliary device turned off through its bias feed.

The table gives the two-tone figures at 2.0 and 2.1 GHz, -25 dBm available per
tone, after one whole-stage calibration (transistors and the sequencer).

================================= ======== ======== ======== ======== ======== ====== ===============
figure                            limit    tt       ss_hot   ss_cold  ff_cold  source run
================================= ======== ======== ======== ======== ======== ====== ===============
IM3 after the calibration (dBc)   <= -40   -72.13   -62.26   -63.67   -78.82   X      .ci/run, im3
                                  (-45 tt)
IM3 with M3 off (dBc)                      -63.97   -59.43   -58.98   -65.26   X      .ci/run, im3
improvement after the             >= 10    8.16     2.84     4.69     13.56    X      .ci/run, im3
calibration (dB)
tone gain after the calibration   >= 6     6.90     6.16     7.42     7.62     X      .ci/run, im3
(dB)
improvement at the core's DC      >= 10    13.7     8.2      15.7     ..       X      make records
crossing (dB)                                                                          (core alone)
================================= ======== ======== ======== ======== ======== ====== ===============

At the calibrated code the IM3 figure lies near the floor of the bench's 20 ns
window (about -75 dBc, set by the tones' leakage while they settle), so the
improvement after the calibration is known to about 2 dB at tt. The last row is
what the core gives at the code the calibration should find, from static-code
runs of the core with its bias, regulator and DAC (``make records``).

Figure 2 shows IM3 against code at 2.0/2.1 GHz, with the core's DC g3 crossing
marked, from static-code runs of the extracted core at three corners. Figure 3
shows the model's IM3 against code at 0.3, 1.0 and 2.0 GHz at tt, with the
transistor points at 2.0/2.1 GHz beside it. Figure 4 shows IM3 against input
power from the model, with the transistor figures at -25 dBm.

The Volterra model (``benches/model.py``, ``python/labsweet/volterra.py``) is
fitted at each corner from simulations of the core with its bias, regulator, DAC
and replica: fifth-order DC polynomials of M1, M3 and M2 in their gate, drain and
body voltages, the current into the output node, the nodes' admittances from AC
runs, and the noise currents from ``.noise`` runs. It solves the second- and
third-order currents at the mixing frequencies. Its IM3 with the auxiliary
device off is compared with a two-tone transient of the same fixture at every
corner (row model_agreement, at most 3 dB).

================================= ======== ======== ======== ======== ======== ====== ===============
figure                            limit    tt       ss_hot   ss_cold  ff_cold  source run
================================= ======== ======== ======== ======== ======== ====== ===============
IM3 with M3 off, model (dBc)               -64.77   -60.22   -59.61   -65.76   M      .ci/run, model
IM3 with M3 off, transistors               -64.03   -59.33   -59.03   -65.16   X      .ci/run, model
(dBc)
model against transistors (dB)    <= 3     0.74     0.89     0.58     0.60     M, X   .ci/run, model
IM3 at the code nearest the                -82.89   -69.94   -77.03   -87.25   M      .ci/run, model
crossing, model (dBc)
least gain, model (dB)            >= 6     6.73     6.01     7.46     7.49     M      .ci/run, model
(own)
================================= ======== ======== ======== ======== ======== ====== ===============

The model also splits the residual at the code nearest the crossing into its
paths, as fractions of M1's own g3 term at 2.0/2.1 GHz (tt, extracted core). The
direct g3 of the two gates and the output swing nearly cancel, and what is left
comes from the mid node and the 100 MHz return.

======================================== ===================
path                                     fraction at tt
======================================== ===================
direct g3, M1 and M3 gates               -1.07
output swing, drain-voltage terms        +0.99 - 0.22j
100 MHz second-order return              +0.14 + 0.10j
4.0 and 4.2 GHz second-order returns     +0.01 - 0.02j
mid node, M2's gate and body terms       +0.18 + 0.16j
======================================== ===================

At ss_hot the output-swing term rises to 2.23, which the fixed divider trim
cannot follow. The model's IIP3 at 2.0/2.1 GHz at tt is 16.4 dBm at code 22 and
7.4 dBm with M3 off, and between 0.3 and 2.4 GHz its IM3 at code 22 stays between
-79.0 and -83.6 dBc (``make records-model``). Near the crossing the model reads
deeper than the transistors (-82.9 dBc at code 22 against about -79 dBc from the
static-code record), because it leaves out the nonlinear capacitances.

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

================================= ======== ======== ======== ======== ======== ====== ===============
figure                            limit    tt       ss_hot   ss_cold  ff_cold  source run
================================= ======== ======== ======== ======== ======== ====== ===============
cycles, cal_start edge to         <= 128   126      126      126      126      X      .ci/run, cal
cal_done
calibrated code                            32       32       31       33       X      .ci/run, cal
core's DC g3 crossing (code)               22.41    41.05    46.15    21.03    X      .ci/run, cal
code error (LSB)                  <= 1     9.59     9.05     15.15    11.97    X      .ci/run, cal
sensor's crossing from DC sweeps  <= 0.5   0.93     1.87     3.09     0.18     X      .ci/run, sweep
against the core's (LSB)          (own)
decision noise, one decision      <= 0.15  32.5     28.7     70.3     50.4     X      .ci/run, sweep
(LSB rms, estimate)               (own)
================================= ======== ======== ======== ======== ======== ====== ===============

The calibration does not yet find the crossing. Its first decision is taken
while the sensor's turn-on still moves the core's output, and the sense node's
resistance is about 0.4 kohm instead of the 10 kohm it was sized for, so one
LSB moves the comparator's input by about 10 uV. In the run of Figure 5 the
first decision keeps the top bit at code 32 against a crossing at 22.4, and the
five later decisions are right.

The decision-noise figure is an estimate from ``.noise`` on the sensor's sense
node, because ngspice's transient is noiseless. No simulated calibration
therefore shows the code spread that noise and mismatch give in silicon. From
the kit's matching constants and the noise estimate, that spread is expected
near 1.6 LSB rms once the sense node meets its design value.

8. Mismatch
===========

The sensor's code from DC sweeps in both ladder phases was compared with each
sample's own core crossing in 20 fixed-seed mismatch samples at tt, with the
drawn sensor extracted.

================================= ======== ==========================================
figure                            limit    20 samples at tt
================================= ======== ==========================================
sensor's crossing against the     <= 2     0.08 to 3.41, 6 samples outside 2 LSB
core's, each sample (LSB)
================================= ======== ==========================================

From the kit's matching constants the sensed crossing spreads by about
1.13 LSB rms between parts. With the nominal error of 0.93 LSB at tt the 2 LSB
limit leaves no room.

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
g3_sensor         389 x 410      0.159        layout/g3_sensor.py, DRC and LVS clean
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
s11               -6.26 dB at ss_hot (limit -7)                 the input resistance rises with the lower gm at
                                                                ss_hot; three attempts recorded
nf                5.06 to 7.36 dB (limit 5.5)                   M1 sees 0.80 of the pin voltage, and Rf and the
                                                                bleeder add noise at the output; about twice
                                                                the gm per noise is needed within 25 mW
im3_improvement   2.84 dB at ss_hot after the calibration       the calibration misses the crossing, and at the
                  (limit 10); 8.2 dB at the DC crossing         crossing the fixed divider trim cannot follow
                                                                the output-swing term at ss_hot
cal_code_error    9.1 to 15.2 LSB (limit 1)                     the sense node's resistance and the first
                                                                decision's timing (section 7)
sensor_mismatch   3.41 LSB, 6 of 20 samples outside 2 LSB       the slices' and replicas' mismatch (1.13 LSB
                                                                rms) with 0.93 LSB nominal error at tt
sensor_nominal    0.18 to 3.09 LSB (own limit 0.5)              the fifth-order shift of the two-amplitude
                                                                decision and the level replica's error
sensor_noise      28.7 to 70.3 LSB rms, estimate (own 0.15)     the slices' channel noise against the sense
                                                                node's LSB; the floor with integration is near
                                                                1.1 LSB, and 20 pF on the sense node with
                                                                states one cycle apart gives 18 LSB at tt
================= ============================================= ===============================================
