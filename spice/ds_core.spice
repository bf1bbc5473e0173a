* ==========================================================================
* ds_core.spice    Derivative-superposition core, shunt-feedback match
* ==========================================================================

.subckt ds_core vdd vss rf_in rf_out vb_main vb_casc vb_aux vb_bleed out

* ------------------------------------------------------------ main gate feed
* k_m = Cc_m / (Cc_m + Cgg1 + parasitics) near 0.80 against k_a near 0.91. The DC
* g3 is defined at equal gate offsets, so k_a / k_m (1.14, cubed 1.47) is the trim
* that puts the 2 GHz null on the DC crossing: the output swing, which the DC
* definition holds still, adds about -0.5 |g3,main| in phase.
xccm   gate_m rf_in   sky130_fd_pr__cap_mim_m3_1  w=31.2 l=31.2  $ 2.0 pF, divider top
xrbm   vb_main gate_m vss sky130_fd_pr__res_high_po w=0.35 l=74  $ 80 kohm, Rb (Cc + Cgg) 200 ns

* ------------------------------------------------------------ aux gate feed
xcca   gate_a rf_in   sky130_fd_pr__cap_mim_m3_1  w=66  l=66     $ 8.7 pF, k_a near 0.91
xrba   vb_aux gate_a vss  sky130_fd_pr__res_high_po w=0.35 l=18  $ 20 kohm, Rb (Cc + Cgg) 190 ns

* ------------------------------------------------------------ DS pair
* M1: 48 fingers of 5 um at 0.18 um (L 0.18 rather than 0.15 for the lower gds1),
* 240 uA a finger. At 320 uA a finger M1 was velocity-saturated and its gm hardly
* followed the current, so hot silicon with low resistors lost the gain. M3: 36
* fingers of 10 um at 0.2 um, W/L 1800, below an inversion coefficient of 0.3 at
* the top code.
xm1    mid  gate_m vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.18 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5  $ gm1 near 74 mS
xm3    mid  gate_a vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.2  nf=36 ad=52.2 as=55.1 pd=370.4 ps=391  $ 72 um2, weak inversion

* ------------------------------------------------------------ cascode
* M2 carries the whole pair current. With half of it taken at mid, M2's Vgs moved
* with the signal current as a large fraction of its own, and the mid capacitance
* turned that into a quadrature IM3 residual of 0.8 |g3,main| at 2 GHz.
xm2    out  gate_c mid vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328  $ 39 uA/um, gm2 near 95 mS

* ------------------------------------------------------------ bleeder at out
* The bleeder supplies the DC that RL cannot carry within the 1.62 V headroom. Its
* gate is driven by the output-level regulator, which holds out at vb_out at every
* corner, so the split between RL and the bleeder follows RL's corner.
xmbl   out  vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=0.3 nf=50 ad=60.9 as=62.1 pd=434.8 ps=452.6  $ 8.5 mA at ss_hot with 0.7 V
xcfb   vb_bleed vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45              $ 4 pF to vdd, the regulator's dominant pole

* ------------------------------------------------------------ cascode gate filter
xrfc   vb_casc gate_c vss sky130_fd_pr__res_high_po w=0.35 l=20   $ 21 kohm
xcfc   gate_c vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45            $ 4 pF, M2 gate at RF ground

* ------------------------------------------------------------ load and feedback
xrl    vdd  out  sky130_fd_pr__res_generic_po w=10 l=37         $ 180 ohm, 4 mA at tt
xcf    out  fb   sky130_fd_pr__cap_mim_m3_1  w=45  l=45         $ 4 pF, 130 ohm at 300 MHz beside Rf
xrf    fb   rf_in sky130_fd_pr__res_generic_po w=10 l=52         $ 250 ohm, sets Rin near 50 ohm
xcout  out  rf_out sky130_fd_pr__cap_mim_m3_1 w=50 l=50         $ 5 pF, traded against its bottom plate at 2.4 GHz
xrdc   rf_in vss vss sky130_fd_pr__res_high_po w=0.35 l=10       $ 10 kohm, pin DC at vss
* rf_out gets a DC path too. Without it the output port is almost lossless below
* 100 MHz and mu fell to 0.988 near 70 MHz; 3 kohm costs 0.25 dB into 200 ohm.
xrdo   rf_out vss vss sky130_fd_pr__res_high_po w=0.35 l=2.05      $ 3 kohm

* The block is drawn, and its extracted netlist carries the wiring.

.ends ds_core
