ds_core alone: least voltage gain from the rf_in pin to the load
* ==========================================================================
* ds_core_ac.sp    Core gain from a 50 ohm source into the mixer load
* ==========================================================================

* ------------------------------------------------------------ supply and bias
* The bias nodes are held at the stage's operating point, which each corner of
* the block's configuration gives as parameters (vbm, vbc, vbb, vba).
vdd    vdd      0  {vdd}
vbm    vb_main  0  {vbm}
vbc    vb_casc  0  {vbc}
vbb    vb_bleed 0  {vbb}
vba    vb_aux   0  {vba}

* ------------------------------------------------------------ source, core and load
vsrc   emf      0  dc 0 ac 1
rsrc   emf      rf_in 50
xdut   vdd 0 rf_in rf_out vb_main vb_casc vb_aux vb_bleed out ds_core
rload  rf_out   0  200
cload  rf_out   0  150f

.control
set num_threads=1
ac dec 40 300e6 2.4e9
let gain_db = db(v(rf_out)/v(rf_in))
meas ac gain_min_db min gain_db from=300e6 to=2.4e9
.endc

.end
