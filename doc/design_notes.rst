=========================
Labsweet: design notes
=========================

Each design failure met while the first cut was built is listed with its cause
and its fix. The figures come from the project's own benches (sweep, ac, noise,
stability, cal) run stand-alone on the schematic at tt, unless a corner is named,
on the design as it stood at that step; they are not the sign-off figures.

1. Core
=======

1.1 The composite g3 never crossed zero
   The bleeder at ``mid`` takes half of M1's current, so gm2 was below gm1 and
   ``mid`` swung about as much as the gate. Through the drain dependence of M1
   and M3 this added as much negative g3 as M1's gate did (-230 mA/V3 against
   -80 expected). A fixed-``mid`` test showed the difference. Fixed by M1 at
   L 0.18 um (less gds), a wider M2, ``mid`` at 0.5 V from the cascode bias and M3
   at L 0.2 um, which keeps it in weak inversion with W/L 1800.

1.2 A wider M1 at the same L made g3 four times worse
   The mid-node term grows with gm1 and gds1. L was raised to 0.18 um instead.

1.3 Bleeder reference noise dominated the NF (40 % at 0.3 GHz)
   The bleeder copies its one-finger replica 24 times, with the reference's
   noise. RC filters (21 kohm, 4 pF) on the bleeder and cascode gates fixed it.

1.4 Low-frequency mu of 0.988 near 70 MHz
   Behind the 5 pF Cout the output port is almost lossless below 100 MHz. A
   3 kohm resistor from ``rf_out`` to vss gives mu 1.02 at tt for 0.25 dB of
   gain. Larger Rb or Cf did not help.

1.5 At 1.62 V, M2 drops close to triode at ss_hot
   The hot, high-resistance corner raises the RL drop by about 22 %, and a triode
   M2 doubles the composite g3. Fixed by the output-level regulator (1.9).

1.6 The DC crossing was 3.7 dB from the 2 GHz null (first attempt on the residual)
   Runs of ``benches/im3_paths.py``'s method on the first cut (core with its real
   bias, IM3 phasor at 2.0/2.1 GHz against the auxiliary current, fitted as a
   complex line against the DC g3, tt) put the residual at the DC crossing at
   -1.07 |g3,off| in phase and -0.83 in quadrature. Driving both gates from ideal
   sources and holding out left the quadrature part (-0.78). Holding mid as well
   removed it. Adding 0.5 pF at mid moved the residual by 0.37 |g3,off|, and
   removing the drain junctions at mid moved it by less than 0.03. Cause: M2
   carried only 5.6 mA, so its Vgs moved with a signal current that was a large
   fraction of its own current, and the capacitance at mid turned that third-order
   voltage into a quadrature output current. The g3 of a device whose current
   follows ln(I) grows as (gm1 / I2)^3, so halving M2's current costs a factor of
   eight.

1.7 Bleeder moved to out (second attempt)
   With the bleeder at out and M2 carrying the whole 11.5 mA, the quadrature part
   fell to 0.01 to 0.07 |g3,off| at tt. The in-phase part stayed at -0.6 and the
   improvement at the DC crossing was 8.0 dB at tt. Loading out with 15 ohm
   through 200 pF cut the residual to -0.10, so the rest came from the output
   swing, which the DC definition holds still. A longer M2 (L 0.25 and 0.35 um) and a
   longer M3 (L 0.35 and 0.5 um) made it worse. At ss_hot the bleeder's current
   fell with the pfet and out sank to 0.66 V, where the aux device no longer moved
   IM3 at all.

1.8 Divider trim at equal gate offsets (third attempt)
   The DC g3 is now defined at equal gate offsets, so the RF drive ratio k_a / k_m
   trims the in-phase part. Cc_m went from 2.9 to 1.5 pF (k_m near 0.80 against
   k_a near 0.91). Each micrometre of Cc_m's side moved the tt residual by about
   0.06 |g3,off|, at a cost of 0.1 to 0.15 dB of gain and 0.1 dB of NF. A larger
   Cc_a (14 pF) trimmed as well but raised the pin capacitance until S11 reached
   -5.3 dB at 2.4 GHz, so the trim is taken on the main side.

1.9 Output level regulated
   The bleeder's gate is driven by a small OTA that holds out at vb_out, a
   fraction of the headroom above the mid replica. Out at ss_hot was best near
   0.95 V: at 0.82 V the improvement fell by 3 dB (M2 near triode), at 1.15 V at tt
   by 10 dB (bleeder near triode). The bleeder was widened from 240 to 420 um so
   that it can supply 8.5 mA at ss_hot. Wider M2 and bleeder (480 um each) gave
   1.5 dB more improvement at ss_hot but lost 0.4 dB of gain at 2.4 GHz to the
   drain capacitance at out, and were not taken.

1.10 The regulator was pulled off by the sensor
   In the whole stage, the old sensor slices took their bleeder gates from
   vb_bleed, which was now the regulator's output, and held out at 0.22 V. The
   sensor's slices have no bleeder now, because the bleeder sits at out, where
   the slices' drains are held.

1.11 The regulator could not reach the bleeder drive at ss_cold
   With a 4 uA pair of W 2 L 2 the tail sat in triode at ss_cold and out settled
   66 mV under vb_out. An lvt pair raised its sources and made it worse (80 mV
   low at ss_hot). A 12 uA pair of W 6 L 2 with 17 kohm degeneration holds out
   within 5 mV at ss_cold and 30 mV at ss_hot, where the bleeder runs out of
   drive, with 64 to 70 degrees of phase margin (``signoff sim`` of the loop
   bench at four corners).

1.12 The output level settled after the calibration had started
   The main gate's feed (80 kohm, 160 ns) and the regulator's slew left out
   settled 1.0 us (tt) to 1.75 us (ss_cold) after enable, by an enable transient
   of core, bias and regulator, and later 2.7 to 4.9 us with the regulator's
   larger capacitor (1.13). The benches start the calibration 3 us after enable
   and the tones 5 us after it, and the pins table asks for that wait.

1.13 The regulator made the input conductance negative near 10 MHz
   In the first whole sign-off run with the regulator, mu fell to -1.03 at tt,
   at 10 MHz, where |S11| reached 1.025. With the regulator's output frozen by
   1 uF, mu was 1.021, so the loop's gain near 10 MHz (unity gain at 4 MHz) was
   the cause. 10 pF more on the bleeder's gate (14 pF in all) moved the unity-gain
   frequency to 1.2 to 1.8 MHz and gave mu 1.019 in the same S-parameter deck
   at tt. At ff_cold, where the loop's DC gain is 53 dB, mu was still -1.02
   (``signoff sim`` of the stability bench). The sense filter's capacitor went from
   0.1 to 0.5 pF (pole 3.2 MHz): mu 1.021, 1.020, 1.018 and 1.023 at tt, ss_hot,
   ss_cold and ff_cold in the stability bench's S-parameter deck, phase margin 62
   to 69 degrees.

1.14 At 85 C the gain fell below 6 dB, and fast silicon at 1.62 V had no crossing
   Stand-alone ac decks with the crossing search (schematic, the stage as it
   stood at a08d247): 4.45 dB at ss, 1.62 V, 85 C with low resistors and
   capacitors (crossing 56.2), 5.39 dB and no crossing at ff, 1.62 V, 85 C, low
   (the search took code 63), 6.02 dB at ff, 1.98 V, 85 C, low (45.2) and
   6.26 dB at tt, 1.62 V, 85 C (49.2); the extracted core reads about 0.5 dB
   less. M1 carried 11.1 to 11.6 mA at each of them, but its gm was 48 to 56 mS
   against 73 mS at ff_cold. Runs on copies of ``spice/``, at ss_hot_lowrc and
   tt unless named:

   a. More current in M1, the replica's source 1.15 to 1.6 times wider: gm fell
      from 48.4 to 43.9 mS at ss_hot_lowrc, because ``mid`` sank (0.37 to
      0.31 V) and the bleeder ran out of drive. With ``mid`` held higher (the
      level resistor 1.45 times longer), 1.4 times the current gave 50.7 and
      51.0 mS. One finger at ss, 85 C and Vds 0.45 V gives 49.6 mS (scaled to
      36 fingers) at 320 uA and 51.9 mS at 500 uA: at this current density M1
      is velocity-saturated, so a bias whose current rises when hot or when
      the resistors are low cannot hold gm RL.
   b. ``mid`` raised by a longer level resistor (1.1 to 1.3 times): 0.4 dB more
      at ss_hot_lowrc and the crossing there from 56 to 41, but vb_casc then
      rises too, and its pfet source already has 0.18 V at ss_cold. Not taken.
   c. RL 240 and 300 ohm: 0.5 and 0.85 dB more at every corner; with Rf 1.2
      times longer as well, 1.0 dB more but S11 -7.8 dB at ss_hot_lowrc. Not
      enough alone; not taken.
   d. M1 45, 48 and 72 fingers at the same current (Cc_m scaled to keep k_m
      near 0.80): 6.28, 6.75 and 9.37 dB at ss_hot_lowrc, but the crossing left
      the codes at every corner, because the wider device at lower current
      density has about twice the negative g3 (one finger at tt: g3/gm -1.35
      V^-2 at 320 uA, -2.31 at 250 uA). Taken at 48 fingers, with the DAC of
      2.6.

   With 48 fingers and the DAC of 2.6 the extracted stage reads 6.86 dB at
   ss_hot_lowrc and 8.50 to 9.94 dB at the other locked corners, 7.65 to
   8.76 dB with fast and typical silicon at 85 C (``signoff sim`` of the ac
   bench), and the crossing lies at codes 16 to 51 (core_sweep). S11 is now
   -7.44 dB or lower at every corner, and NF 5.45 dB at tt. The price is the
   divider trim of 1.8: the output swing grows with the gain, so the 2 GHz IM3
   minimum now lies above the DC crossing (code 40 against 21.3 at tt, 56
   against 32.3 at ss_hot and 15.9 at ss_cold), and the improvement at the DC
   crossing is 10.2 dB at tt, 5.5 at ss_hot and 6.6 at ss_cold against 13.7,
   8.2 and 15.7 before (``make records``, extracted core). Re-trimming would
   take Cc_m down and the gain at ss_hot_lowrc with it, or Cc_a up and S11 at
   ss_hot with it; neither was made.

2. Bias and DAC
===============

2.1 No reference current
   The enable switch of the reference had its gate on the reference node. The
   gate now goes to enable.

2.2 A four-finger pfet of 1 um fingers at L 4 um had a negative Vsat
   That model bin is broken. Four separate devices are used.

2.3 The composite g3 fell at the major carry (code 31 to 32)
   All DAC cells had the same 1 um steering switch, so the 32-unit cell's common
   node rose and its units lost Vsd: 4 LSB of DNL. The switches scale with the
   cell. The planted fault ``dac_major_carry`` puts the old switch back.

2.4 vb_main drifted by 20 mV for 1 us after enable
   The cascode bias was 20 uA into 25 kohm with 5 pF behind it. 100 uA into
   5 kohm settles it in about 30 ns.

2.5 The reference and the DAC's bias starved at ss, -40 C
   At ss, 1.62 V, -40 C the reference's enable switch, an nfet with its source
   0.8 V above its body, passed 15.7 uA of the 20 uA while the bench's source
   drove the pin to 5.6 V, so M1 carried 8.75 mA there. The DAC's bias diode,
   four 1 um pfets at L 4 um, needed 1.5 V of Vsg and left its 12 uA nfet sink
   0.12 V, so the unit was 40 % low and the crossing sat at code 43.6 (bias op
   decks on the schematic). Fix: a pfet beside the enable switch (a
   transmission gate), and the DAC bias of 2.6. M1 now has its full current at
   ss_cold, and the bleeder reaches its full drive there: ``out`` settles
   54 mV under vb_out (32 mV at ss_hot), and the regulator's loop gain falls to
   15 dB, still with 69 degrees of phase margin (loop bench).

2.6 The DAC unit follows the crossing's need
   With M1 at 48 fingers the auxiliary current at the crossing is 100 uA at
   ss_cold, 170 uA at tt and 235 to 420 uA at 85 C (the lowest at ss_hot, the
   highest at ff, 1.62 V, low resistors). A fixed unit at 7.3 uA of M3 current
   would have put the crossings at codes 9 to 53. The unit now comes from a
   Widlar copy of the reference (16 reference devices over a short
   res_high_po), which gives 0.81 times its tt current at ff, -40 C, high
   resistors and 1.22 times at ss, 85 C, low, and the crossings lie between
   14.9 and 51.6 (``crossings.py`` record, schematic). Its diode is two unit
   pfets, so a unit carries half the Widlar current at every corner. A weak-inversion Widlar with its own 20 uA
   diode (W/L 100) rose no faster with temperature, 17 % from -40 to 85 C at
   ff, and was not taken. At W/L 12 a unit pfet keeps its Vov near 0.16 V at
   ss_cold, which leaves the Widlar sink 0.16 V. The unit is three times the
   old one, so the core's replica was cut from six copies of M3 to three, and
   the DAC's core output carries half of its sense output. The idle power at tt
   is 23.48 mW (``signoff sim`` of the power bench, extracted).

3. Sensor
=========

3.1 Scaled replicas sensed a crossing 20 to 30 LSB from the core's
   Units with 1/24 of M1 and 0.48 of M3 do not reproduce the mid-node
   interaction, which is not separable into main and auxiliary terms. Every
   unit is now an exact 1/12 slice of the core.

3.2 The N units drained into an unconnected net
   The sense node and N were two names. They are one node now.

3.3 Ladder source and sink differed by 5 to 7 %
   The difference left through the center and made the halves unequal, which put
   the composite g2 into the decision (12 LSB). The sink became a cascoded current
   copier sampled with the center open, the ladder current became constant and
   the amplitude is chosen by tap.

3.4 The copier sampled before the ladder had settled
   The ladder started with sensor_en, three cycles before the sample. The drive
   now runs whenever the stage is enabled.

3.5 Long sources left their cascodes near triode
   The sampled and held currents differed with the ladder position. Longer
   devices and a lower cascode bias keep both saturated at tt.

3.6 Centre filters made the sensor worse
   A 20 kohm filter at the ladder center turned the residual imbalance into
   0.8 mV of offset and added its own noise. It was removed.

3.7 The slices' drains sat 0.1 V below the core's output
   The cascodes pass the drain voltage on to ``mid``. The P diode and the copier
   were widened so that P and the sense node sit at the output level (error
   0.49 to 0.01 LSB). At the ss corners they do not: see the pending list.

3.8 The 0.85 P mirror let the even-order terms move the sense node
   The node moved 4 mV between the d and 2d states, which the transient decision
   saw as 0.5 LSB. The mirror is one to one with a fixed 250 uA sink.

3.9 The calibration kept no bit
   The sequencer's positive states gave a falling sense node for a negative g3.
   The sensor's direction inputs are crossed in the analog top.

3.10 Slices re-cut from the changed core
   A slice is now three fingers of M1, three of M3 and five of M2, with no
   bleeder. The level replica is a slice with twelve copies of RL and a 1/12
   bleeder whose gate is the core's own, so it follows the regulator. In DC
   sweeps in both ladder phases (``benches/sweep.py`` stand-alone) the sensed
   crossing lies 0.87 LSB (tt), 1.1 (ss_hot), 0.81 (ss_cold) and 1.76 (ff_cold)
   below the core's, and the reversal alone lies within 0.4 LSB, so most of the
   error is the fifth-order shift of the two-amplitude decision. Open.

3.11 The calibration in transient keeps no bit again (open)
   In the whole stage at tt (``signoff sim`` of the cal bench, ds_core and
   g3_sensor extracted) the code ends at 0 against a crossing at 22.4. A saved
   run shows why. When the sensor turns on, its ten slices (about 9.6 mA) and the
   ladder drive's centre currents pull vb_main, so the core's current and out move
   by 140 mV and the regulator takes 1 us to return. The level replica moves with
   vb_main and vb_bleed, and olev swings from 1.1 to 1.5 V during the first bit.
   The sense node, 10 kohm with 8 pF, does not settle within a state and sits at
   1.4 to 1.62 V, at the mirror's limit, so every decision is 0. The fix needs the
   sensor's gate references buffered from the core's (a second main replica for
   the ladders, with its mismatch in the sigma split) and a sense node that
   settles within a state. Not done.

3.12 The kit's corner shift follows an instance's total width
   The kit's process-corner threshold shift is computed from each instance's
   total width, so a three-finger slice moves about 0.65 mV more than the
   36-finger core device at ss. On the first-cut core this alone put the sensed
   crossing +1.04 LSB off at ss_cold, +0.58 at ss_hot and -0.69 at ff_cold, and 0
   at tt (stand-alone sweeps). Writing the core's devices as twelve instances of
   the slice geometry cut the error to 0.32 and 0.09 LSB there. Not yet done on the
   drawn core.

3.13 Mismatch split of the sensor
   A Pelgrom estimate from the kit's matching constants at tt (``benches/
   sensor_split.py``) gives 1.13 LSB rms in all: slices' M3 against the sensor's
   replica 0.86, other slice devices 0.51, core M3 against aux_replica 0.33, ladder
   taps 0.27, ladder currents 0.21, core M1, M2 and bleeder 0.18, drain hold 0.12,
   DAC units 0.03. Exact 1/12 slices cannot bring it near 0.6 LSB without more
   slices. A later sensor sizing (d near 10 mV, doubled mirror and drain hold) gave
   0.21 to 0.86 LSB nominal in stand-alone sweeps and 2 of 20 own-seed mismatch
   samples outside 2 LSB, but its transient calibration still failed (code 56), and
   it was not taken because the drawn sensor follows the sizing in the tree.
   With M1 at 48 fingers and the larger DAC unit of 2.6 the same estimate
   (schematic, code 21) gives 1.04 LSB rms: slices' M3 against the sensor's
   replica 0.79, other slice devices 0.42, core M3 against aux_replica 0.32,
   ladder currents 0.26, ladder taps 0.25, core pair 0.15, drain hold 0.11, DAC
   units 0.04.

3.14 Why the transient calibration misses the DC crossing (attempt on 3.11)
   Runs: ``benches/cal.py`` stand-alone at tt on the schematic (each variant a
   copy of ``spice/``), and a deck of the same stage that saves the sense node,
   the comparator's merged inputs g_p and g_n, the ladder taps and the sensor's
   references; the decision quantity was read from the sense node at the end of
   each ladder state. Before any change the schematic ends at code 1 (the drawn
   sensor at 0). Four causes were found.

   a. The ladder drives' cascode biases, 10 uA into about 2 pF of cascode gates,
      slewed for 300 ns after sensor_en, and the sinks auto-zeroed in cycles 3 to
      5 sampled a source current that was still moving. The main ladder stood
      12 % out of balance and the auxiliary ladder 88 % (its sink end moved 7 mV
      against 57 mV at the source end), so the centres took the difference into
      vb_main and the sensor's replica. Fix: 40 uA in both cascode biases, and the
      sinks auto-zero until cycle 13 (the sequence now takes 126 cycles, limit
      128). Both ladders then balance within 0.6 %. Code 7 with the longer
      auto-zero alone.
   b. vp_f, the sources' filtered reference, was kicked 50 mV by the sources'
      turn-on and recovered in about 1 us behind 100 kohm and their 8 pF of gate,
      so the ladder amplitude fell from 64 to 48 mV through the calibration (the
      DC fixture's is 47 mV). Fix: 2 kohm filters on vp_f and vn_f. With a and b
      the code is 32 at tt and at ss_hot (36 with the old auto-zero), and the five
      later bits decide as a crossing near 24 would.
   c. The sense node's resistance is about 0.4 kohm, not 10 kohm: the P mirror's
      output device (600/1 lvt at about 4 mA) has a gds of 2.5 mS (DC fixture's
      operating point). One LSB moves the decision quantity at the sense node by
      about 35 uV instead of 0.7 mV, and the comparator's merged inputs by about
      10 uV. Not fixed: a cascoded mirror output that fits at 1.62 V.
   d. The first bit still keeps its trial at code 32. The sense node drifts 3 mV
      through it while the core's output, moved 50 mV by the sensor's turn-on
      through the shared unit references, settles. Neither an ideal buffer on the
      sensor's vb_main nor a comparator powered from enable changed it (both
      tried on the schematic). Not fixed: the sensor's references need their own
      masters, so that its turn-on does not reach the core.

   Changes that did nothing: a 2 pF sense capacitor with a stiff vmid (the node's
   time constant is set by the 0.4 kohm), an ideal switch for the ladder sinks'
   auto-zero (no charge injection).

   A probe of c, on the schematic with a and b: the sense node held at 1.38 V by
   an ideal amplifier with 10 kohm of feedback (a virtual ground, so the mirror's
   output conductance no longer divides the current). Q grew about twenty times,
   but the +2d state alone stood about 2.4 uA from the other three, every bit was
   kept and the code ended at 63. Not understood yet; it is the next step on the
   sense node, before a real transimpedance stage is drawn.

3.15 The drawn blocks move the sensed crossing at ss_cold
   The whole sign-off run on a clean clone of this revision gives the sensed
   crossing 3.09 LSB from the core's at ss_cold, 1.87 at ss_hot, 0.93 at tt and
   0.18 at ff_cold, on the extracted core and sensor. Stand-alone schematic
   sweeps at ss_cold (``benches/sweep.py``) give 0.80 LSB with the sensor before
   3.14 and 1.07 with it. The rest comes with the drawing: the extracted core
   crosses at 46.15, the schematic core at 43.64, and the extracted sensor follows
   to 43.05. The same sweeps print the sense node's resistance as 0.455 kohm, the
   figure behind 3.14 c. Open; see the pending list.

3.16 Decision noise against a larger sense capacitor and faster states (attempts on sensor_noise)
   Runs: ``sweep.sense_noise`` stand-alone at tt on the netlists of the
   clean-clone sign-off run of 0e19a8b (drawn core and sensor extracted), code
   22, scaled by that run's LSB at tt (74.05 nA, 30.1 uV at the sense node's
   407 ohm). The sense node's capacitance is the bench's (the comparator's
   sampling capacitors and wiring); the state spacing is the weighting of the
   decision's four samples. Neither was changed in the design.

   ====================================== ======== ======= ======= ========
   sense node                             states   total   thermal flicker
   ====================================== ======== ======= ======= ========
   1 pF (the sign-off run's bench)        4 cycles 32.55   19.56   26.01
   5 pF                                   4 cycles 30.52   17.53   24.99
   20 pF                                  4 cycles 26.35   13.98   22.33
   1 pF                                   1 cycle  28.60   19.44   20.98
   20 pF                                  1 cycle  18.25   11.36   14.29
   ====================================== ======== ======= ======= ========

   (LSB rms per decision, estimates.) Twenty times the capacitance, an RC of 8
   ns that still settles within a state, takes off a fifth, so the noise is not
   that of the node's bandwidth but of the slices' channel and flicker noise
   within the decision's own band. States one cycle apart, which would need the
   ladders to settle in 20 ns (3.4, 3.14 a), take off another third, mostly of
   the flicker part. Both together leave 18 LSB against 0.15: the limit needs
   about 120 times less noise current per LSB of g3 signal, which the analysis
   of design review G1 already put out of reach of a 128-cycle calibration
   (a floor near 1.1 LSB even with integration over each state). Not taken.

4. Comparator
=============

4.1 Switches on the sense node do not conduct at mid-rail at ss, 1.62 V, -40 C
   Both thresholds are near half the supply there. The capacitors stay on the
   sense node and the switches act on their far plates at 0.25 V.

4.2 Preamplifier gain of 5 with a starved tail at ss, -40 C
   The pfet threshold is about 1 V. The input level is low, with wide pairs and
   three stages.

4.3 Offsets of 10 to 260 uV from unequal charge injection and reference kicks
   The sampling network is built as two copies with equal switch drivers, reset
   closings wait 0.5 ns behind releases, and the merge is done in two steps.

4.4 Decisions were wrong when the ladder moved at the sampling edge
   The comparator releases a node at the same clock edge as the ladder's step.
   The ladder controls pass a 4 ns delay in logic_io.

5. Benches
==========

5.1 Sensor currents rounded to six digits
   ``echo`` of a vector prints six digits; the decision needs ten. The bench
   prints with ``numdgt``.

5.2 The sign-off ran ngspice in HSPICE-compatible mode
   The kit's start-up sets ``ngbehavior=hsa``, which bins multi-finger devices
   per finger. Results moved by 1.6 codes and DC sweeps slowed tenfold with gmin
   stepping. The benches now use the same start-up stand-alone, with
   ``rshunt=1e12`` and higher iteration limits in the DC sweeps, and 1 Gohm instead
   of 1 Tohm for the bench's disconnected holding resistors.

5.3 The sweep bench held nets that the extracted sensor does not have
   The sweep bench holds the ladder sinks' sampled gates by their schematic
   names, ``xdm.hold`` and ``xda.hold``. The extracted sensor is flat and names
   them ``xdm_hold`` and ``xda_hold``, and ngspice made new, unconnected nodes of
   the old names, so the sinks were not held. The sign-off sweeps of the drawn
   sensor then put its crossing 20.2 LSB (tt), 23.4 (ss_hot) and 43.6 (ss_cold)
   from the core's, with an LSB three times that of the schematic (196 against
   64 nA), while the schematic sweep at tt gave 0.87 LSB. The bench now takes
   every internal name through ``benchlib.internal_node``, which reads the
   netlist that is simulated and fails on a name it does not hold. The mismatch
   figures of the earlier sign-off runs (4.4 to 18 LSB) came from the same fault.

5.4 The sweep bench took 12 minutes a code at ff_cold
   In the whole DC fixture, with the drawn sensor, every point of the core's
   gate sweep needed dynamic gmin stepping at ff_cold, and the run passed the
   sign-off's 30-minute limit (``signoff sim`` of the sweep bench at four
   corners). With no mismatch the core's g3 now comes from the core with its
   bias, regulator, DAC and replica, as for the calibration benches, and the
   sensor is swept on the codes around the core's crossing; a mismatch sample
   still sweeps both in one deck, since the draws follow the deck (5.10 gives
   the windows used now).

5.5 The calibration benches waited 3 us for the output level
   The cal, im3 and power benches now start warm: enable is high through the
   operating point, so the regulator starts settled, and the sequencer's
   synchroniser holds it in reset until the second clock edge. The calibration
   starts 1.5 us later, once the code's step to its reset value has settled
   through the auxiliary feed. The enable start-up is recorded by ``cal.py
   --with-enable``, which keeps the cold start.

5.6 The im3 bench ran past the sign-off's 30 minutes
   With the drawn sensor every finger is a device once extracted (about 900
   transistors in the sensor alone), and the whole-stage transient of a
   calibration took 15 minutes at tt alone and 26 minutes when eight ran at once
   (``signoff sim`` of cal and im3 at four corners together). The im3 bench ran
   the calibration and then the auxiliary-off deck one after the other, and timed
   out at all four corners in that run. The auxiliary-off deck needs no
   calibration and now runs beside it, and the cal and im3 benches have 45
   minutes (``minutes`` in ``signoff/labsweet.toml``, and the same for ngspice).
   The whole CI therefore takes longer than 30 minutes on 8 cores.

5.7 The whole CI took an hour on 8 cores
   The clean-clone run took 3746 s. Three costs stood out, each measured at tt
   with the drawn core and sensor extracted and nothing else running. The
   small-signal and calibration benches found the core's crossing with a cold
   operating point at each of the 13 gate offsets of 64 codes, which took 4.1
   minutes of the ac bench's 4.4. One DC sweep a code, each point starting from
   the last, gives the same g3 to 1e-4 of its value and the same code, and the
   ac bench now takes 1.2 minutes. The whole-stage transients spent 73 % of
   their time loading the devices (about 1400 transistors once the fingers are
   extracted, 9372 equations); KLU gave the same idle power to eight digits in
   179 s against 263 s with the default solver. The im3 bench held a 5 ps step
   from the tones' start with a breakpoint every 5 ps, and ngspice divided each
   interval again after each breakpoint: the auxiliary-off deck took 550 s.
   Held at 10 ps in the window only, it takes 220 s and gives -63.97 dBc against
   -63.98 dBc (20 ps everywhere gave -64.12 dBc).

5.8 IM3 near -75 dBc is at the two-tone window's floor
   With the step held in the window only, the im3 bench at tt gave -72.07 dBc
   after the calibration (code 32) against -74.48 dBc before, and the
   improvement 8.1 dB against 10.5 dB, while the auxiliary-off figure moved by
   0.01 dB. The same tones on the stage held warm at code 32 (the im3_off deck
   with the auxiliary device on) give -72.73, -72.12, -72.60 and -75.92 dBc as
   the 20 ns window starts 6, 8, 10 and 11 ns after the tones, and the bins at
   1.95, 2.05 and 2.15 GHz, where a periodic response has nothing, stand 73 to
   91 dB under the tones. The tones are still settling, and their leakage sets a
   floor near -75 dBc. The rows on IM3 itself (-40 and -45 dBc) are far above it,
   but an improvement figure of 8 to 12 dB at tt is within it. A longer settle
   or a tapered window over 40 ns would lower the floor and double the window's
   cost; neither is made yet.

5.9 The plain small-signal decks search with the stage in the circuit
   The ac, noise, stability and power benches are plain decks. The first three
   find the crossing code in ngspice's control language (``crossing.inc``): a
   bisection over the codes, eight DC sweeps of the core fixture at tt, with g3
   taken as a fixed weighting of the 13 held currents that equals the
   fifth-order fit's cubic coefficient. The stage stays in the same deck, and
   with it powered one operating point of the search took 30 s at tt. The
   include therefore powers the stage down for the search and resets the deck
   after it. The decks give the Python benches' figures to the last digit at tt
   and take about two minutes against one (5.10 shortens the search).

5.10 The whole CI took 52 minutes on 8 cores
   The clean-clone run of 4f3676a took 3114 s: 2505 s for the sign-off's rows
   and 523 s for its faults. Read from the run folders' file times, the 20
   mismatch samples of the sweep bench took 4.2 to 11.3 minutes each, about 130
   core-minutes in all and more than any other bench; the sweep bench took 7.4
   and 8.9 minutes at ss_cold and ff_cold, the slowest run of the faults; and
   the crossing search was about 95 % of each small-signal deck (104 of 108 s of
   the ac deck at tt, stand-alone). Each change below was run stand-alone at
   one corner on that run's extracted netlists.

   a. KLU in the sweep bench's DC decks (its ``.noise`` deck keeps the default
      solver): the sensor states of two codes at ff_cold took 68 s against
      158 s, with currents equal to 1e-5 of their value.
   b. A mismatch sample's coarse pass takes codes 0, 16, 32, 48 and 63 and puts
      each crossing on the parabola through three of them; the fine pass then
      takes the codes from one below the lower estimate to one above the
      higher, widened by 4 codes toward a crossing still outside. The old
      coarse pass interpolated as if its codes were neighbours, a fraction of
      one code past the lower code in place of a fraction of 8, which its
      window of 8 codes each side hid. Samples 7 and 19 give the same crossings
      as in that run (3.406 and 1.424 LSB) in 1.6 and 1.8 minutes against 8.8
      and 8.1 (other runs beside them in both cases).
   c. The nominal sweep takes the sensor on the codes within 2 of the core's
      crossing, widened 4 at a time: 4.7 minutes at ff_cold with the run's
      figures (sensor 0.184 LSB, noise estimate 50.34 LSB). At ss_cold, where
      the sensed crossing lies 3.1 codes from the core's, this needed a second
      pass; the window is now 3 codes either side (see g).
   d. The search in ``crossing.inc`` takes the code where the straight line
      through the bracket's ends crosses zero, with a halving where one end
      has moved twice running: five code sweeps at tt in place of eight, and
      the run's codes and figures in the runs made (ac at tt, noise at
      ss_cold, stability at ff_cold).
   e. The cal and model benches take the crossing from the same search on the
      core fixture alone (``stage.crossing_search``), in 12 s against 49 s for
      the 64 code sweeps at tt, at 22.4103 against 22.4105.

   A clean-clone run with a to e took 35.9 minutes: 1.5 for the set-up and the
   two drawn blocks, 26.3 for the rows and 8.0 for the faults. The calibration
   transients held all eight of the sign-off's slots from 2 to 18 minutes
   (cal 12.4 minutes at tt, im3 15 with its two decks), the mismatch samples
   took 0.4 to 2.9 minutes each, and the planted DAC fault ran its four sweeps
   two at a time, 2.7 and then 5.3 minutes, most of the latter in the sensor's
   operating points at ff_cold. Two more changes followed.

   f. The warm-started transients (cal, the calibrated im3 deck and power) run
      the clock for 8 cycles, which take the sequencer out of reset and flush
      the cal_start synchroniser, pause it while the stage settles from the
      code's first step, and run it again 10 cycles before cal_start (or the
      power average) on the same edges as a free-running clock
      (``stage.clock_lines``). With the sequencer idle the clock's edges
      through the input buffers set most of the time steps. The power deck took
      2.0 minutes against about 3 at tt, with the same 22.86 mW.
   g. The nominal sweep runs its 64 code sweeps, the sensor's window, the noise
      deck and the replica levels side by side, after the crossing search has
      placed the window, and splits the window over decks that run at once:
      1.8 minutes against 4.7 at ff_cold (window of 2 over three decks), and
      1.9 against 3.7 at ss_cold (window of 3 over four decks), with the same
      crossings. The window's decks now take the levels that one settling deck
      found (``sweep.held_levels``, printed to twelve digits) in place of
      settling again each, over three decks: 2.0 minutes at ff_cold and 1.3 at
      tt with two runs at once, sensor 0.1838 and 0.9322 LSB against 0.184 and
      0.9323. The noise estimate divides by the median LSB of the codes
      swept, so it follows the window: at ss_cold 70.26 LSB on codes 43 to 49,
      69.32 on 40 to 48 and 70.3 on 42 to 50.

   With f, the im3 bench at tt gives -72.13 dBc after the calibration (code 32)
   against -72.07 dBc, and an improvement of 8.16 dB against 8.10, within the
   window's floor (5.8); the cal bench gives the same code, cycles and cal_done
   time (4.011199 us). The signoff configurations now run at once
   (``make signoff``), so the stage's run no longer waits a minute for the drawn
   blocks' checks. A 20 ps step in the two-tone window would save a third of
   the auxiliary-off deck's time, but moved its IM3 by 0.07 dB at tt; it is not
   taken. The clean-clone run of 0e19a8b (f, g with a settling in every window
   deck, and the configurations at once) took 29.1 minutes: 0.5 for the set-up,
   23.6 for the rows and 5.0 for the faults, whose DAC fault ran its ff_cold
   sweep for 3.3 minutes. The calibration there ends at code 33 at ff_cold
   against 34 before f (a last-bit decision), which moves that corner's IM3
   from -79.79 to -78.82 dBc; the other codes are unchanged. The held levels of
   g came after that run. The clean-clone run of 45310a6, with them, took 29.0
   minutes: 0.6 for the set-up, 24.2 for the rows and 4.2 for the faults, with
   the same figures to the printed digits but the sensor's in the fourth (0.9322
   against 0.9323 LSB at tt, 0.1838 against 0.184 at ff_cold) and the noise
   estimates in the last. The rows' part is bound by the cores: the
   calibrating transients (cal 10.2 minutes at tt, im3 13.9 with its two decks)
   hold all eight slots from 2 to about 15 minutes.

   Tried and not taken. Device bypass: the auxiliary-off two-tone deck gave
   -31.4 dBc against -63.97 dBc and the calibrated code moved from 32 to 44. A
   larger largest step (2.5 or 5 ns) or Gear integration: the same time or
   longer, and code 33 with 5 ns and with Gear, since the steps follow the
   clock edges through the input buffers (about 77 points a cycle during a
   calibration, 64 idle). Taking the stage out of the plain decks during the
   search with ``.if``: any ``.if`` in a deck stops the kit's model files from
   parsing. A warm start of 1.0 us: vb_aux is then still 0.45 mV from its
   settled value at tt (about a quarter of an LSB of the auxiliary current)
   and the output level 0.21 mV at ss_cold. An operating point at the reset
   code, with the clock high at time zero: the sequencer's outputs reach the
   circuit only at the first step, with or without d_cosim's delay. KLU in the
   core fixture's 64 code sweeps: 15 % faster, but 5e-4 of a code from the
   other benches' search. A later start of the auxiliary-off tones' window
   costs nothing to shorten: 0.05, 0.1 and 0.3 us of warm start took the same
   3 minutes, which the 10 ps steps of the window set.

5.11 The model bench took 15 minutes at ss_cold
   In the first clean-clone run with the wider M1 and the new DAC, the model
   bench took 15 minutes at ss_cold against 1 to 2 at the other corners, and
   again under the planted fault bleeder_cap_to_out: every point of its DC
   sweeps needed dynamic gmin stepping (972 in one fit). Parts of the fit deck
   run alone at ss_cold showed it at codes 15 to 24 and not at 8 or 32, and it
   went away with the DAC replaced by an ideal source, or with the core
   output's always-on switch replaced by a resistor. That switch had been
   halved to w 40 (with 4 or with 8 fingers alike the sweeps stepped); back at
   w 80, equal to the sense switch, no point steps and the fit takes 2 minutes,
   with the same figures. A larger rshunt, looser tolerances, KLU and a higher
   itl2 did not help.

6. Rows still pending
=====================

The attempts recorded on each row that is still missed are listed below, with
the figures on the pending list from the clean-clone sign-off run of this
revision (drawn core and sensor extracted). S11 is met at every corner since
the wider M1 of 1.14 and has left the list.

=================== ================================================= ==========
row                 attempts recorded                                 count
=================== ================================================= ==========
nf                  1.6, 1.7 and 1.8 (the core redesigned for the     4
                    residual, each with its gain, S11 and NF), 1.14
                    (M1 48 fingers: met at tt, ss_cold and ff_cold)
im3_improvement     1.6, 1.7 and 1.8; the calibration's part as       3
                    cal_code_error
cal_code_error      3.9, 3.11 and 3.14                                3
sensor_nominal      3.1, 3.7, 3.10 and 3.15                           4
sensor_mismatch     3.1 (exact slices), 3.13 (Pelgrom split and six   3
                    replica copies), 3.13 (the later sizing with a
                    doubled mirror and drain hold, 2 of 20 own-seed
                    samples outside 2 LSB, not taken)
sensor_noise        design review G1 (the floor near 1.1 LSB with     3
                    integration over each state), 3.16 (20 pF on the
                    sense node; states one cycle apart)
=================== ================================================= ==========

Each row now has three recorded attempts. sensor_mismatch and sensor_noise
also stay pending on analysis: 1.13 LSB rms of mismatch against a 2 LSB limit
on every one of 20 samples (3.13), and a noise floor near 1.1 LSB against 0.15
LSB (design review G1), with 18 LSB for the best of the attempts in 3.16.
