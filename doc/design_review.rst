==========================
Labsweet: design review
==========================

1. Method
=========

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. A second set of cases came from a
later reading of the plan and the specification. After the sensor, the ladder
drive and the comparator were changed during design, the changed plan (the
design description in this folder) was reviewed again by a reviewer who had only
the specification and that description, and who worked its cases with the kit's
models. Each finding below has its failing case, its severity, the fix or the
reason there is none, and the test or run that covers it. The status column says
whether the test now passes, fails (and is listed as pending), or is not built.
Figures in the status column come from the sign-off run of
``signoff/labsweet.toml`` on the schematic; the changed-plan findings quote the
reviewer's own schematic runs on the kit.

2. Findings on the plan
=======================

The findings on the original plan are listed in the table below.

==== ============================================ ======== ================================================ ===================================================== ==========================
id   failing case                                 severity fix                                              test or run                                           status
==== ============================================ ======== ================================================ ===================================================== ==========================
R1   Ladder reversal alone leaves each unit's     critical Decide on D(2d) - 2 D(d) from four ladder        sweep bench, 20 mismatch samples (row                 nominal met (0.25 LSB at
     linear-term mismatch, tens of LSB in the              states; units are exact slices of the core.      sensor_mismatch); it prints the code from the         tt); mismatch row
     mismatch set                                                                                           reversal alone beside the two-amplitude code          pending, see C2, C3
R2   DC g3 crossing is not the RF IM3 minimum;    critical Divider k_m, k_a / k_m above 1.                  im3_code.py, recorded at tt (doc/records); row        fails: the IM3 minimum
     improvement 3 to 8 dB                                 The ratio needed is far larger than the          im3_improvement                                       lies above code 63 at tt;
                                                           divider gives, see C4.                                                                                 pending
R3   Truncating SAR gives more than 1 LSB         major    Trial at code - 1/2 by a half-unit cell          logic bench crossings at k +/- 0.4 (row               logic bench passes;
                                                                                                            logic_bench); row cal_code_error                      cal row at tt below
R4   Gain at ss_hot and 2.4 GHz 4.6 to 6.4 dB     major    Bleeder at mid, out node budget, wider M1        ac bench at every corner (row gain)                   schematic figures below;
                                                                                                                                                                  extracted row pending
R5   Negative input conductance near 10 MHz       major    Rb (Cc + Cgg) at least 80 ns; 3 kohm from        stability bench from 10 MHz (row stability)           see the results table
                                                           rf_out to vss, found in design
R6   Composite g3 falls at the top codes          major    M3 in weak inversion; L 0.2 um gives W/L 1800    sweep bench: rows g3_rising, g3_one_crossing;         see the results table
                                                                                                            inversion coefficient at code 63 printed
R7   vb_aux settles slowly; cal_start held         major    Sensor's own M3 replica; edge detector resets    cal.py --with-enable, recorded; logic bench          logic bench passes;
     through enable retriggers                             to 1                                             sequences (held, repeated, during a calibration)      record in doc/records
R8   Sensor noise not budgeted                    major    .noise estimate per decision                     sweep bench prints noise_lsb_estimate (row            fails by far, pending,
                                                                                                            sensor_noise)                                         see C1
R9   Tone amplitude was the source EMF            minor    Sources set by available power                   im3 bench prints pin_dbm; measurement tests with      met (-25 dBm per tone
                                                                                                            a synthetic two-tone signal                           into the pin, see table)
S1   At 85 C the source resistor is at 358 K,     major    NF takes the source at 290 K and only the        tests/test_noise.py (85 C hand case); noise bench     met in the code; NF row
     so a .noise NF reads low                              stage's added noise from .noise                                                                        pending on its value
S2   Rows meant to be extracted are judged on     major    A configuration of kind analog for ds_core       not built: the layouts of ds_core and g3_sensor       not built, pending
     the schematic                                         and g3_sensor when they are drawn
==== ============================================ ======== ================================================ ===================================================== ==========================

3. Findings on the changed plan
===============================

The changed plan moved the sensor to exact core slices, a constant-current
ladder with a sampled sink, a sampled sense node and a comparator whose
capacitors stay on the sense node. Its review found the faults below.

==== ============================================ ======== ================================================ ===================================================== ==========================
id   failing case                                 severity fix                                              test or run                                           status
==== ============================================ ======== ================================================ ===================================================== ==========================
C1   One decision's noise is 6 to 31 LSB rms      critical Needs 25 to 70 times more SNR: larger d,         row sensor_noise (own), estimate from .noise          fails, pending
     (slices' channel noise over an 11 ns node)            integration of each state, coarser unit, or
                                                           repeated decisions
C2   Resistor mismatch of the d and 2d taps       critical Take both amplitudes from the same taps and      row sensor_mismatch (20 samples)                      fails, pending
     leaks the linear term (0.022 % per LSB)               switch the current; copier at both currents
C3   Slice transistor mismatch alone gives        critical Coarser DAC unit, larger outer slices            row sensor_mismatch                                   fails, pending
     1.9 LSB rms, 7 of 20 outside 2 LSB
C4   At 2 GHz the mid-node interaction sets the   major    Cut the 2 to 4 GHz mid-node term or change the   im3_code.py record; row im3_improvement               fails, pending
     IM3 minimum far above code 63                         calibration target
C5   P and sense cannot track the core's output   major    Hold the slices' drains with a common-gate       own row sensor_nominal at every corner                fails at ss corners,
     level over corners (2.5 LSB at ff hot)                stage biased from a replica of the output                                                              pending
C6   Sense node far below 10 kohm with plain      major    Cascode mirror and copier; size unit caps by     own rows sensor_noise, sensor_nominal;                open: sweep prints
     mirror and copier                                     kT/C                                             row cal_code_error                                    0.455 kohm
C7   Two-amplitude fifth-order bias up to         minor    Smaller half unit in the trial, budget the       own row sensor_nominal                                met at tt (0.25 LSB)
     0.46 LSB                                              corner spread
C8   Comparator pfet inputs at 0.25 V lack        minor    Far plates at 0 V or L 0.15 inputs               cal bench at ss_cold (row cal_code_error)             see the results table
     headroom at ss, 1.62 V, -40 C
==== ============================================ ======== ================================================ ===================================================== ==========================

The changed-plan review also estimated about 8.5 CPU minutes a corner for the
calibration transient. It was run: see the bench times in the README.

4. Findings on the first cut
============================

The first cut was reviewed at its netlists, benches and records, with its
sign-off run repeated and the residual's diagnostic runs made at tt. The findings
are listed in the table below.

==== ============================================ ======== ================================================ ===================================================== ==========================
id   failing case                                 severity fix                                              test or run                                           status
==== ============================================ ======== ================================================ ===================================================== ==========================
F1   The DC crossing is 3.7 dB from the 2 GHz     critical Bleeder moved to out so that M2 carries the      ``make records`` (im3_paths.py at tt, ss_hot,         see the results table;
     null; residual -1.4 in phase and 1.3 in               whole current; DC g3 at equal gate offsets with  ss_cold: IM3 against code at 0.3, 1 and 2 GHz, DC    ss_hot pending
     quadrature                                            the divider trim k_a / k_m = 1.14; output level  crossing marked, input held, output loaded, 0.5 pF
                                                           regulated                                        more at mid); row im3_improvement
F2   A d_cosim library that fails to load         critical run_deck fails on every load message; benches    tests/test_benchlib.py (missing d_cosim library,      passes
     leaves a bench printing a figure                      that use the sequencer check the library first   missing model, missing code model, missing include)
F3   The printed pin power exceeds the            major    Delivered power from the pin voltage and the     tests/test_twotone.py (hand-worked mismatched loads   passes; im3 prints
     available power                                       source current, beside the available power       in both tone orders, reversed current, NaN input)     both
F4   The sequencer's reset is released            minor    Asynchronous assertion, release through two      logic testbench (enable released at ten clock         passes
     asynchronously                                        flops                                            phases, down to 1 ps from an edge); reset test
F5   Wire loads drawn as MIM capacitors;          minor    Plain capacitors at the MIM's tt value; ac,      reading the netlists; the four decks under ``signoff  done; cal, im3, sweep
     benches built as strings                              noise, stability and power are plain decks with  sim`` at tt gave the Python benches' figures;         and model stay command
                                                           the crossing search in ``crossing.inc``          tests/test_crossing.py (the g3 weights)               benches (searches)
==== ============================================ ======== ================================================ ===================================================== ==========================

5. Findings on the revised plan
===============================

The revised plan was reviewed again by one reviewer working cases by hand from
the kit's model constants. The findings are listed in the table below.

==== ============================================ ======== ================================================ ===================================================== ==========================
id   failing case                                 severity fix                                              test or run                                           status
==== ============================================ ======== ================================================ ===================================================== ==========================
G1   Integration cannot bring the decision        critical Floor stated; d held where its fifth-order       own row sensor_noise, estimate from .noise with its   see the results table
     noise to 0.15 LSB (floor near 1.1 LSB)                shift fits; the silicon spread is a listed risk  thermal and flicker parts
G2   A phase budget on mid allows five times      critical The budget is the sensitivity itself: 0.5 pF     im3_paths.py run mid_plus at tt                       met at tt, see 6
     the quadrature budget                                 more at mid moves the residual by 0.1 or less
G3   Gain target, power and 1.62 V headroom do    major    RL and the bleeder sized from ss_hot headroom;   ac and noise at ss_hot (rows gain, s11, nf)           gain, s11 and nf at
     not fit together                                      the output level is now regulated                                                                      ss_hot pending
G4   The residual budget gives 11 dB and leaves   major    Residual and code step budgeted together         row im3_improvement at every corner; crossing code    see the results table
     out the code step                                                                                      printed by the sweep bench
G5   The mismatch budget leaves out the replica   major    Core-side and sensor replicas each six copies    row sensor_mismatch (20 samples)                      see the results table
     path                                                  of M3 (432 um2) at six times the DAC current
==== ============================================ ======== ================================================ ===================================================== ==========================

6. Findings on the changed core
===============================

The change of the core (bleeder at out under a level regulator, divider trim at
equal gate offsets) was reviewed by one reviewer who had only the specification
and the changed plan, and who ran small decks of the kit's devices at the four
corners. The findings are listed in the table below.

==== ============================================ ======== ================================================ ===================================================== ==========================
id   failing case                                 severity fix                                              test or run                                           status
==== ============================================ ======== ================================================ ===================================================== ==========================
H1   The fixed trim cannot follow the output-     critical None within this topology and power found; the   row im3_improvement at ss_hot; ``make records``       pending with its best
     swing term, which doubles at ss_hot (the              bleeder's knee and M2 share 1.2 V there. Wider   at ss_hot                                             figure and three
     bleeder sits 0.28 V above its knee), so the           M2 and bleeder gained 1.5 dB and cost 0.4 dB of                                                        attempts
     improvement is near 8 dB there                        gain at 2.4 GHz
H2   NF fails at every corner; k_m = 0.80 pays    critical Not taken: building the trim into the DC         noise bench at every corner (row nf)                  pending with its best
     for the trim (reviewer: k_m 0.96 and a DC             definition would need an offset ratio other                                                            figure
     definition at unequal offsets give 5.4 dB)            than the two the plan allows; NF stays pending
H3   Gain 5.4 dB and S11 -5.3 dB at ss_hot        critical As H2; the extracted core reads 0.3 to 0.6 dB    ac bench on the extracted core at every corner        pending at ss_hot
                                                           more gain than the estimated wire loads gave
H4   The regulator runs out of range at ss_cold   major    Longer, wider input pair at 12 uA: out within    loop bench prints out and vb_out at every corner;     out 54 mV under vb_out at
     (out 66 mV under vb_out, tail in triode)              5 mV of vb_out at ss_cold, 30 mV at ss_hot       row regulator_phase_margin                            ss_cold, the bleeder at
                                                                                                                                                                  full drive (notes 2.5)
H5   The output level settles in 2.3 to 3.8 us,   minor    12 uA tail slews the 4 pF at 3 V/us: out within  enable transient at four corners (0.86 to 1.75 us)    met; the pins table
     longer than a calibration                             2 mV in 1.75 us at ss_cold                                                                             gives 2 us
H6   Residuals on two scales                      minor    Records give the improvement from the IM3        ``make records`` output                               done
                                                           phasors directly, and the residual parts in
                                                           units of the fitted line's aux-off g3
==== ============================================ ======== ================================================ ===================================================== ==========================

7. Findings on the landed stage
===============================

The finding below came from runs of the benches at the crossings of the
specification's ranges.

==== ============================================ ======== ================================================ ===================================================== ==========================
id   failing case                                 severity fix                                              test or run                                           status
==== ============================================ ======== ================================================ ===================================================== ==========================
J8   Gain 4.45 dB at ss_hot_lowrc; no crossing at major    M1 48 fingers; Widlar-fed DAC unit, three times  rows gain, gain_hot, gain_calibrated, g3_rising_hot,  met
     ff, 1.62 V, 85 C                                      larger (design notes 1.14, 2.6)                  g3_one_crossing_hot; ``crossings.py`` record
==== ============================================ ======== ================================================ ===================================================== ==========================
