* ==========================================================================
* aux_replica.spice    Diode replica of M3, DAC current to vb_aux
* ==========================================================================

.subckt aux_replica vss iin vb_aux

* ------------------------------------------------------------ replica
* Three copies of M3 in ds_core (36 x 10 um at 0.2 um each, 216 um2 in all) at
* three times the core's auxiliary current, so M3 runs at the replica's density
* and the pair's mismatch is mostly M3's own. The sensor's replica in g3_sensor
* holds six copies on the DAC's doubled sense output, at the same density.
xmr1   iin iin vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.2 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
xmr2   iin iin vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.2 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
xmr3   iin iin vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.2 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
xrf    iin vb_aux vss sky130_fd_pr__res_high_po w=0.35 l=4.06                   $ 5 kohm, isolates the replica from Cc_a
xcf    vb_aux vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16                          $ 0.5 pF, DAC noise filter
cw     iin  vss 20f

.ends aux_replica
