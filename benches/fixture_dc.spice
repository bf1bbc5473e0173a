* ==========================================================================
* fixture_dc.spice    DC fixture: core g3 and sensor current per code
* ==========================================================================

* The analog blocks wired as in labsweet_analog, with two differences for DC
* measurement: the core has its own supply (vddc carries exactly M1 + M3), and its
* gate biases pass through sources that add k_m vpert and k_a vpert, the pin's
* share at each gate. The sense node is held at vmid by the bench so that its
* current is the sensor's decision current. The comparator is left out.
.subckt dc_fixture vdd vddc vss rf_in rf_out iref vpert sense
+ en en_b sen sen_b code0 code1 code2 code3 code4 code5 code0_b code1_b code2_b code3_b code4_b code5_b
+ trial trial_b amp amp_b dir dir_b az az_b laz laz_b vmid km=0.86 ka=0.93

xbias  vdd vss iref en en_b sen sen_b vb_main vb_casc vb_out vp_unit vn_unit vp_dac icomp vmid bias
xreg   vdd vss out vb_out vn_unit en vb_bleed out_reg
ecm    vbm_core vb_main vpert vss {km}
eca    vba_core vb_aux  vpert vss {ka}
xcore  vddc vss rf_in rf_out vbm_core vb_casc vba_core vb_bleed out ds_core
xdac   vdd vss vp_dac code0 code1 code2 code3 code4 code5
+      code0_b code1_b code2_b code3_b code4_b code5_b trial trial_b sen iaux_core iaux_sense aux_dac
xrep   vss iaux_core vb_aux aux_replica
xsens  vdd vss vb_main vb_casc vb_bleed vp_unit vn_unit iaux_sense sen sen_b
+      amp amp_b dir dir_b az az_b laz laz_b vmid sense g3_sensor
rcomp  icomp vss 10k

.ends dc_fixture
