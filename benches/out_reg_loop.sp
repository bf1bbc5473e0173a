Output-level regulator: loop gain and phase margin
* ==========================================================================
* out_reg_loop.sp    Regulator loop gain, broken at its sense input
* ==========================================================================

* ------------------------------------------------------------ supply, bias and aux current
vdd    vdd      0  {vdd}
iref   vdd      iref 20u
xbias  vdd 0 iref vdd 0 0 vdd vb_main vb_casc vb_out vp_unit vn_unit vp_dac icomp vmid bias
xdac   vdd 0 vp_dac 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 0 vdd 0 iaux_core iaux_sense aux_dac
vsink  iaux_sense 0 0.6
xrep   0 iaux_core vb_aux aux_replica

* ------------------------------------------------------------ core in the stage's loads
vsrc   emf 0 dc 0
rsrc   emf rf_in 50
xcore  vdd 0 rf_in rf_out vb_main vb_casc vb_aux vb_bleed out ds_core
rload  rf_out 0 200
cload  rf_out 0 150f

* ------------------------------------------------------------ loop break
* The inductor closes the loop at DC and opens it for the AC injection, so the
* loop gain is -v(out)/v(sense) with the core loaded as in the stage.
lbreak out   sense 1e6
cinj   sense inj   1e3
vinj   inj   0 dc 0 ac 1
xreg   vdd 0 sense vb_out vn_unit vdd vb_bleed out_reg

.control
set num_threads=1
op
print v(out) v(vb_out) v(vb_bleed)
ac dec 40 10 1e9
let loop = -v(out)/v(sense)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=10
meas ac ugf_hz when loop_db=0 cross=1
meas ac phase_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_ugf
print pm_deg
.endc

.end
