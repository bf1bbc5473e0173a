* ==========================================================================
* crossing.inc    DAC code at the core's DC g3 crossing
* ==========================================================================

* The including deck must hold the stage's supply vdd, its reference iref and
* its code sources v_codeN and v_codeN_b at 0 V, with every static control of
* the stage tied to vdd or ground. The code found is put on the code sources
* after the search.

* ------------------------------------------------------------ core fixture
* Core with its bias, regulator, DAC and replica. The auxiliary gate follows
* the main gate's offset (equal gate offsets), and out is held at its
* quiescent voltage during the sweep.
.subckt crossing_core
vdd           vdd           0           {vdd}
iref          vdd           iref        20u
xbias         vdd 0 iref vdd 0 0 vdd vb_main vb_casc vb_out vp_unit vn_unit vp_dac icomp vmid bias
xreg          vdd 0 out vb_out vn_unit vdd vb_bleed out_reg
xdac          vdd 0 vp_dac code0 code1 code2 code3 code4 code5
+             code0_b code1_b code2_b code3_b code4_b code5_b trial trial_b sensor_en iaux_core iaux_sense aux_dac
vsense_sink   iaux_sense    0           0.6
xrep          0 iaux_core vb_aux aux_replica
raoff         vb_aux        0           1e12

vpm           vbm_core      vb_main     0
epa           vba_core      vb_aux      vbm_core vb_main 1
xcore         vdd 0 rf_in rf_out vbm_core vb_casc vba_core vb_bleed out ds_core

rsrc          rf_in         0           50
rload         rf_out        0           200
cload         rf_out        0           150f
rhold         out           hold        1e12
vhold         hold          0           0

v_trial       trial_drv     0           0
r_trial       trial_drv     trial       1000
v_trial_b     trial_b_drv   0           0
r_trial_b     trial_b_drv   trial_b     1000
v_sensor_en   sensor_en_drv 0           0
r_sensor_en   sensor_en_drv sensor_en   1000
v_code0       code0_drv     0           0
r_code0       code0_drv     code0       1000
v_code1       code1_drv     0           0
r_code1       code1_drv     code1       1000
v_code2       code2_drv     0           0
r_code2       code2_drv     code2       1000
v_code3       code3_drv     0           0
r_code3       code3_drv     code3       1000
v_code4       code4_drv     0           0
r_code4       code4_drv     code4       1000
v_code5       code5_drv     0           0
r_code5       code5_drv     code5       1000
v_code0_b     code0_b_drv   0           0
r_code0_b     code0_b_drv   code0_b     1000
v_code1_b     code1_b_drv   0           0
r_code1_b     code1_b_drv   code1_b     1000
v_code2_b     code2_b_drv   0           0
r_code2_b     code2_b_drv   code2_b     1000
v_code3_b     code3_b_drv   0           0
r_code3_b     code3_b_drv   code3_b     1000
v_code4_b     code4_b_drv   0           0
r_code4_b     code4_b_drv   code4_b     1000
v_code5_b     code5_b_drv   0           0
r_code5_b     code5_b_drv   code5_b     1000
.ends crossing_core

xcross crossing_core

* ------------------------------------------------------------ crossing search
.control
set num_threads=1

* The stage is unpowered during the search, and with its controls on vdd and
* its code sources at 0 V every stage net sits at 0 V. Powered, its extracted
* sensor made one operating point take 30 s and one sweep up to 8 minutes at
* tt. Unpowered with its controls high, each code took 90 s at ff_cold. The
* reset after the search restores the deck's options and sources.
alter vdd  dc = 0
alter iref dc = 0
option reltol=1e-5 abstol=1e-13 vntol=1e-8 itl1=300 itl2=300 rshunt=1e12

* g3 weights
* g3 is the x^3 coefficient of a 5th-order least-squares polynomial fit of the
* held output current against the 13 gate offsets -24 mV to +24 mV in 4 mV
* steps, which is a fixed linear combination of the 13 currents. The weights
* are row x^3 of the pseudo-inverse of the Vandermonde matrix [x^5 ... x^0],
* solved exactly in fractions with x in units of the 4 mV step. Over the
* common denominator 233376 they are the integers below, lowest offset first.
* compose reads "a -b" as a difference, so the negative weights are bracketed.
compose g3_weights values 1430 (-3267) (-1374) 1633 3050 2252 0 (-2252) (-3050) (-1633) 1374 3267 (-1430)
let g3_scale = 1 / (233376 * 0.004^3)

* search state
let logic_high    = @v.xcross.vdd[dc]
let level         = 0
let quiescent     = 0
let g3            = 0
let search_step   = 0
let search_code   = 0
let search_low    = 0
let search_high   = 63
let g3_low        = 0
let g3_high       = 0
let bracketed     = 1
let crossing      = 63
let crossing_code = 63
let moved         = 0
let last_moved    = 0
let same_end      = 0

alter v.xcross.v_trial_b dc = logic_high

* search over codes 0 to 63
* g3 rises with the code and is within a few per cent of a straight line in it,
* so after codes 0 and 63 each sweep takes the code where the straight line
* through the bracket's ends crosses zero (regula falsi), rounded down and
* kept inside the bracket. Where one end has moved twice running, the curve
* bends away from the line and the next code halves the bracket instead. About
* five sweeps find the two neighbouring codes of the sign change, against
* eight for halving alone.
while search_step < 2 or search_high - search_low > 1
  if search_step = 0
    let search_code = 0
  else
    if search_step = 1
      let search_code = 63
    else
      if same_end < 2
        let search_code = floor(search_low + (search_high - search_low) * g3_low / (g3_low - g3_high))
      else
        let search_code = floor((search_low + search_high) / 2)
      end
      if search_code < search_low + 1
        let search_code = search_low + 1
      end
      if search_code > search_high - 1
        let search_code = search_high - 1
      end
    end
  end

  foreach bit 0 1 2 3 4 5
    let level = logic_high * (floor(search_code / 2^$bit) % 2)
    alter v.xcross.v_code$bit dc = level
    let level = logic_high - level
    alter v.xcross.v_code{$bit}_b dc = level
  end

  alter r.xcross.rhold = 1e12
  op
  let quiescent = v(xcross.out)
  alter v.xcross.vhold dc = quiescent
  alter r.xcross.rhold = 1e-3

  * The stop lies a quarter step past +24 mV, so rounding cannot drop the last point.
  dc v.xcross.vpm -0.024 0.025 0.004
  let g3 = -g3_scale * length(g3_weights) * mean(g3_weights * i(v.xcross.vhold))
  echo "crossing search: code $&search_code, g3 $&g3 A/V^3"
  destroy all

  if search_step = 0
    let g3_low = g3
  else
    if search_step = 1
      let g3_high = g3
      if g3_low > 0 or g3_high < 0
        let bracketed = 0
        break
      end
    else
      if g3 < 0
        let search_low = search_code
        let g3_low = g3
        let moved = 1
      else
        let search_high = search_code
        let g3_high = g3
        let moved = 2
      end
      if moved = last_moved
        let same_end = same_end + 1
      else
        let same_end = 1
      end
      let last_moved = moved
    end
  end
  let search_step = search_step + 1
end

* interpolated crossing
if bracketed
  let crossing = search_low + g3_low / (g3_low - g3_high)
  let crossing_code = floor(crossing + 0.5)
  echo "crossing search: crossing at code $&crossing"
else
  echo "note: the core has no g3 crossing within codes 0 to 63; code 63 is used"
end

* stage at the crossing code
reset
foreach bit 0 1 2 3 4 5
  let level = logic_high * (floor(crossing_code / 2^$bit) % 2)
  alter v_code$bit dc = level
  let level = logic_high - level
  alter v_code{$bit}_b dc = level
end
echo "code = $&crossing_code"
.endc
