* ==========================================================================
* out_reg.spice    Output-level regulator driving the core's bleeder
* ==========================================================================

.subckt out_reg vdd vss out vb_out vn_unit en vb_bleed

* ------------------------------------------------------------ sense filter
* Keeps the 2 GHz tones out of the pair. Its 3.2 MHz pole also takes the loop's
* gain near 10 MHz down, which at ff_cold still made the stage's input
* conductance negative there with a 16 MHz pole (mu -1.02).
xrin   out   outf vss sky130_fd_pr__res_high_po w=0.35 l=92        $ 100 kohm
xcin   outf  vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16              $ 0.5 pF, 3.2 MHz

* ------------------------------------------------------------ degenerated pair
* out drives the diode side, so a rising out raises vb_bleed and turns the bleeder
* down. Long regular-Vt inputs keep their sources low, so vb_bleed can reach the
* 0.17 V that the bleeder needs at ss_cold. 12 uA slews the 14 pF on vb_bleed
* at 0.9 V/us.
xtail  tail  vn_unit vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.7 as=0.7 pd=5.4 ps=5.4   $ 12 uA from the 20 uA master
xra    sa    tail vss sky130_fd_pr__res_high_po w=0.35 l=15                                   $ 17 kohm
xrb    sb    tail vss sky130_fd_pr__res_high_po w=0.35 l=15                                   $ 17 kohm
xma    da    outf sa  vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmb    vb_bleed vb_out sb vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpa    da    da   vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb    vb_bleed da vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------ dominant pole
* Beside the core's own 4 pF. With 4 pF alone the loop still had gain near
* 10 MHz, where it turned the shunt feedback's input conductance negative (mu
* 0.975 at tt); 14 pF puts the unity-gain frequency near 1.2 MHz.
xcc    vb_bleed vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70               $ 10 pF to vdd, the bleeder's source

* ------------------------------------------------------------ off state
* With enable low the tail has no current, and the bleeder gate is pulled to vdd.
xoff   vb_bleed en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cwo    vb_bleed vss 10f
cwf    outf     vss 5f

.ends out_reg
