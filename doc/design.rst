=====================================
Labsweet stage: design
=====================================

1. Overview
===========

Labsweet is a single-ended shunt-feedback gain stage for 0.3 to 2.4 GHz on SKY130.
A cascoded common-source main device (M1, nfet_01v8, 48 fingers of 5 um at
L 0.18 um, about 11.5 mA) and an auxiliary device (M3, nfet_01v8, 36 fingers of
10 um at L 0.2 um, weak inversion) share the cascode node ``mid``, and the
cascode M2 carries their whole current to the output. The positive
third-order transconductance (g3) of M3 cancels the negative g3 of M1
(derivative superposition). A DC calibration sets the current of M3 so that the
composite DC g3 of the core crosses zero. It uses a g3 sensor built from exact
slices of the core, a comparator and a rounding successive-approximation (SAR)
sequencer in SystemVerilog.

The blocks are listed below. Each is one SPICE subcircuit in ``spice/``.

============== ==============================================================
block          contents
============== ==============================================================
ds_core        M1, M3, M2 (cascode, 60 fingers of 5 um at L 0.15 um), pfet
               bleeder at ``out`` (50 fingers of 8.4 um at L 0.3 um, 5 to
               8.5 mA), RL 180 ohm, Rf 250 ohm with Cf 4 pF, Cout 5 pF, main
               gate fed through Cc_m 2.0 pF against its own gate capacitance
               (k_m 0.80), auxiliary gate through Cc_a 8.7 pF (k_a 0.91), bias
               feeds through 80 and 20 kohm, RC filter on the cascode gate,
               10 kohm from ``rf_in`` and 3 kohm from ``rf_out`` to vss
out_reg        output-level regulator: degenerated nfet pair with a pfet
               mirror (4 uA), sensing ``out`` through 100 kohm and 0.1 pF and
               driving the bleeder's gate against vb_out
bias           20 uA reference behind a transmission gate, one-finger
               replica of M1 under an M2-density cascode (vb_main), cascode
               bias (vb_casc, 100 uA in a diode over 5 kohm), output level
               vb_out from a divider between vdd and the mid replica, unit
               references for the sensor, a Widlar copy of the reference for
               the DAC unit, mid-rail divider, all gated by enable
aux_dac        6-bit binary DAC of pfet units (one pfet to the core's output
               and two to the sensor's, about 23 uA each at tt), their bias
               diode of two unit pfets, 3.5 units of base and a half unit
               steered out during a trial
aux_replica    diode replica of M3 (three copies of the device) turning the
               DAC current into vb_aux
g3_sensor      its own M3 replica on the DAC's second output, two resistor
               ladders, eight core slices weighted 1:3:3:1, P - N subtraction
               into a sampled sense node
comparator     unit capacitors that stay on the sense node, with their far
               plates reset to a local 0.25 V reference and released one
               state at a time, three pfet preamplifier stages with output
               offset storage, StrongARM latch (evaluating as latch falls)
               and set-reset latch
logic_io       input buffers, switch drivers with both polarities, a 4 ns
               delay on the ladder controls, pin drivers
============== ==============================================================

2. Calibration
==============

2.1 Sensor
----------

Each sensor unit is a 1/12 slice of the whole core: four fingers of M1, three
of M3 and five of M2, at the core's current densities and with the core's bias
nodes. The bleeder is not sliced, because it sits at the core's output, where the
slices' drains are held. Only an exact slice reproduces the interaction at
``mid``, where the mid-node swing through the drain dependence of M1 and M3 adds
as much g3 as M1's gate does. The core's DC g3 is defined once, at equal offsets
at the two gates, and the sweep bench and the sensor both use that definition:
the main and auxiliary gates of the units are offset by two equal ladders around
vb_main and the sensor's own M3 replica (six copies of M3 on the DAC's second
output, which carries twice the core's), with a step d near 16 mV at tt. Units at +1.5d (weight 1) and -0.5d
(weight 3) feed node P, units at +0.5d (3) and -1.5d (1) feed the sense node N.
The sum P - N cancels every term below the third. Reversing the ladder current
flips the odd terms. The decision quantity is

    Q = [V(+2d) - V(-2d)] - 2 [V(+d) - V(-d)]

which removes every linear term, whatever the mismatch of the units.

The slices' drains are held by common-gate native devices at olev, the output of
a level replica: one more slice that draws its current through twelve copies of
RL and a 1/12 copy of the bleeder on the core's own bleeder gate, so olev sits
where the regulator holds the core's output, at every corner and code.

2.2 Ladder drive
----------------

Each ladder carries a constant current from two cascoded pfet sources into its
positive end; in the d states the second source bypasses the ladder into the
sink, so the sink always takes both. The sink is a cascoded current copier.
While ladder_az is high (idle and cycles 3 to 13 of a calibration) the centre is
opened and the copier is a diode through the ladder, so the sink takes exactly
the sources' current. Any difference between source and sink would leave through
the centre and make the two halves unequal, which puts a g2 term of the composite
into Q. The drives' cascode biases run at 40 uA and their sources' reference is
filtered by 2 kohm with 2 pF, so both have settled when the sinks sample (design
notes 3.14). The amplitude (d or 2d) is selected by tap switches, and the sign by
the direction of the current, so the ladder current never changes during a
calibration.

2.3 Sense node
--------------

P is a pfet diode, through a level shift, mirrored into N one to one, so the
even-order terms of the slices cancel in the sense current. A fixed 300 uA sink
and the static mismatch are supplied by a pfet copier on N: it is a diode while
sense_az is high (cycles 0 and 1 of every bit) and then holds its current, so
only the ladder-dependent part of P - N flows into the sense node. The sense
resistor is 10 kohm, but the mirror's output device, at about 4 mA, has an output
conductance of 2.5 mS, so the node's resistance is about 0.4 kohm and one LSB
moves Q by about 35 uV at tt. This is the calibration's open defect (see design
notes, section 3.14): a cascoded mirror output that fits at 1.62 V is the fix not
yet made.

2.3.1 Expected code spread
--------------------------

From the kit's matching constants the sensed crossing spreads by about 1.13 LSB
rms between parts (design notes 3.13), and the slices' thermal noise sets a floor
near 1.1 LSB rms per decision even with integration (design review G1). Both are
estimates, the second from ``.noise``; ngspice's transient is noiseless, so no
simulated calibration shows either. In silicon the calibrated code would spread
by about 1.6 LSB rms around the core's crossing once the defects above are
mended.

2.4 Comparator timing
---------------------

The comparator's capacitors stay on the sense node. Their far plates are held at
a local reference and released at the end of the state they sample (cycles 3, 7,
11 and 15), then merged into the two preamplifier inputs. The ladder controls
pass a 4 ns delay in logic_io, so the ladder moves the sense node only after the
release at the same clock edge.

2.5 Sequence
------------

A calibration takes 126 clock cycles from the cal_start edge to cal_done. The
table gives the sequencer's outputs.

================= ============================================================
cycles            action
================= ============================================================
0 to 2            synchronise cal_start, detect its edge
3 to 15           sensor_en high, ladder_az high in 3 to 13, trial code 32
bit, cycle 0-3    trial bit set, half unit out, ladder at -2d, rst_p
bit, cycle 4-7    ladder at +2d, samp_c until 7
bit, cycle 8-11   ladder at -d, rst_n until 11, samp_2c from 8
bit, cycle 12-15  ladder at +d, samp_2c until 15
bit, cycle 16-17  latch in 16, decision taken at the end of 17
124, 125          code held, half unit in, sensor off, cal_done at 126
================= ============================================================

The bit is kept when the decision is 1, that is when the composite g3 is
negative. Because the trial decides at code - 1/2 LSB, the search rounds.

3. Core
=======

3.1 DC g3 and the RF null
-------------------------

The composite DC g3 of the core is the third derivative of the current that the
core draws from its output node, with the output held at its quiescent voltage,
with respect to a DC step applied equally to both gates (vb_main and vb_aux).
The sweep bench evaluates it from a fifth-order fit over +/-24 mV at every code,
and the sensor's ladders use equal steps at the two gates.

At 2.0/2.1 GHz the IM3 at the DC crossing is not zero. Its residual is measured
by ``benches/im3_paths.py``, which fits the IM3 phasor against the DC g3 over
the codes as a complex line and reads the line at the DC crossing. Two paths set
the residual, as the table shows.

======================= ====================================== ===================================
path                    cause                                  measure taken
======================= ====================================== ===================================
quadrature, mid node    M2's Vgs follows the signal current    M2 carries the whole 11.5 mA; the
                        when M2 carries a small current; the   bleeder sits at ``out``
                        mid capacitance turns it into current
in phase, output swing  the output swings at RF but is held    k_a / k_m = 1.14 at RF, so the aux
                        in the DC definition                   g3 counts 1.47 times its DC share
======================= ====================================== ===================================

The trim is fixed, so the part of the output-swing term that varies with the
corner is left. It is largest at ss_hot, where M2 and the bleeder share 1.2 V
of headroom. The trim was set for the 36-finger M1; with 48 fingers (3.3) the
gain and the output swing are larger, and the 2 GHz IM3 minimum lies above the
DC crossing (code 40 against 21.3 at tt).

3.2 Output level
----------------

RL (180 ohm) carries only part of the pair current, so that the gain does not
cost headroom. The bleeder supplies the rest from vdd into ``out``. The
regulator (out_reg) holds ``out`` at vb_out by driving the bleeder's gate, so the
split between RL and the bleeder follows RL's corner and the supply. vb_out is
lvl + 0.42 (vdd - lvl), where lvl replicates ``mid``. It is 1.04 V at tt,
1.08 V at ff_cold, 0.95 V at ss_hot and 0.94 V at ss_cold. At ss_hot and
ss_cold the bleeder reaches its full current and ``out`` settles 32 and 54 mV
below vb_out.

3.3 Gain and crossing over the ranges
-------------------------------------

M1 runs at 240 uA a finger. At 320 uA a finger the device is velocity-saturated,
its gm follows its width far more than its current (one finger at ss, 85 C
gains 5 % of gm from 320 to 500 uA), and the gain at 85 C with low resistors
fell to 4.5 dB. A bias that raises the current when hot cannot restore gm in
that region, so the width was raised instead. The wider device has about twice
the negative g3, and the crossing needs 100 to 420 uA of auxiliary current over
the corners of the ranges, against 60 to 140 uA before.

The DAC unit therefore follows the need. Its bias diode of two unit pfets sits
on a Widlar copy of the 20 uA reference (16 reference devices over a
res_high_po of 1.6 um), whose current rises when hot and when the resistors are
low, as the crossing's need does (``mid`` sits lower then). The unit is about
7.6 uA of M3 current at tt, and the crossings lie between codes 14.9 and 51.6
over the corners of the ranges (``doc/records/crossings.txt``, schematic). The core's
replica holds three copies of M3 and the sensor's six, so the DAC's sense
output carries twice its core output, and the idle supply current pays only
for the core's.

4. Loops and start-up
=====================

The output-level regulator is the stage's only DC feedback loop. Its dominant
pole is the 14 pF on the bleeder's gate (4 pF in the core, 10 pF in the
regulator), and its second pole is the 0.5 pF sense
filter at 3.2 MHz. The loop bench (``benches/out_reg_loop.sp``) breaks the loop
at the regulator's sense input with the core loaded as in the stage. Its phase
margin is the project's own row regulator_phase_margin (45 degrees or more).
The unity-gain frequency stays near 1.2 to 1.8 MHz, far below the 20 MHz and
100 MHz tone spacings. With the core's 4 pF alone it was near 4 MHz, and the
loop's gain near 10 MHz made the stage's input conductance negative there.

The comparator's offset storage is open loop (capacitors between the stages,
reset during rst_p), so no auto-zero loop closes around its preamplifier. The RF
shunt feedback's stability is the mu row. Every bias derives from the 20 uA
reference, so no block is self-biased and no start-up bench is needed. With
enable low every bias node is pulled to its off rail, the regulator's tail has
no current and the bleeder's gate is pulled to vdd.

5. Verification
===============

Every row of the specification is judged by ``signoff run`` on the benches in
``benches/``, with the DS core and the g3 sensor simulated as extracted. The
small-signal benches (ac, noise, stability, power, loop) are plain ngspice
decks. The searches are Python drivers of ngspice decks: the DC code sweep and
the sensor's decision (sweep), the whole-stage calibration (cal), the
calibration followed by two tones (im3) and the Volterra model with its
transistor reference (model). The sequencer has an Icarus testbench around a
model of the sensor, a reset test, and the stock OpenROAD flow (flow).

The model holds every node of the core with a source and fits, at the corner,
fifth-order DC polynomials of M1, M3 and M2 in their terminal voltages, the
current into the output node and the nodes' admittances from 0.1 to 5 GHz. It
solves the second- and third-order currents at the mixing frequencies and splits
the IM3 at the code nearest the crossing into its paths. It leaves out the
devices' nonlinear capacitances.

The planted faults below are patches that the sign-off applies to a copy of the
project. Each must make its row fail.

======================= ================================================ =====================
fault                   slip                                             row that catches it
======================= ================================================ =====================
dac_major_carry         the 32-unit DAC cell's steering switch left at   g3_rising (sweep)
                        the unit cell's size
m2_source_via           one M2 finger's source left off ``mid`` in the   LVS of ds_core
                        drawing
start_chain_reset       the cal_start synchroniser reset to 0, so a      logic_bench (logic)
                        level held through reset starts a calibration
bleeder_cap_to_out      the bleeder gate's 10 pF wired to ``out``        model_gain (model)
                        instead of vdd
======================= ================================================ =====================
