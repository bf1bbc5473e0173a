* ==========================================================================
* out_reg.spice    Output-level regulator driving the core's bleeder
* ==========================================================================

.subckt out_reg vdd vss out vb_out vn_unit en vb_bleed

* ------------------------------------------------------------ sense filter
* Keeps the 2 GHz tones out of the pair, with its pole far above the loop's
* unity-gain frequency.
xrin   out   outf vss sky130_fd_pr__res_high_po w=0.35 l=92        $ 100 kohm
xcin   outf  vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7                $ 0.1 pF, 16 MHz

* ------------------------------------------------------------ degenerated pair
* out drives the diode side, so a rising out raises vb_bleed and turns the bleeder
* down. The 50 kohm sources set gm near 15 uS, which with the core's 4 pF on
* vb_bleed puts the unity-gain frequency near 3 MHz, far below the tone spacing.
xtail  tail  vn_unit vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.2 ps=2.2   $ 4 uA from the 20 uA master
xra    sa    tail vss sky130_fd_pr__res_high_po w=0.35 l=46                                   $ 50 kohm
xrb    sb    tail vss sky130_fd_pr__res_high_po w=0.35 l=46                                   $ 50 kohm
xma    da    outf sa  vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb    vb_bleed vb_out sb vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa    da    da   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb    vb_bleed da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------ off state
* With enable low the tail has no current, and the bleeder gate is pulled to vdd.
xoff   vb_bleed en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

cwo    vb_bleed vss 10f
cwf    outf     vss 5f

.ends out_reg
