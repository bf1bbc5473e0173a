Labsweet stage: noise figure at the core's g3 crossing
* ==========================================================================
* noise.sp    Noise figure at the core's DC g3 crossing
* ==========================================================================

* KLU breaks .noise, so this deck keeps the default solver.
.include spice/labsweet_analog.spice
.include benches/crossing.inc

* ------------------------------------------------------------ supply and reference
vdd            vdd              0            {vdd}
iref           vdd              iref         20u

* ------------------------------------------------------------ enable and DAC mode
* Each static control is tied to its rail through 1 kohm.
r_en           vdd              en           1000
r_en_b         0                en_b         1000
r_sensor_en    0                sensor_en    1000
r_sensor_en_b  vdd              sensor_en_b  1000
r_trial        0                trial        1000
r_trial_b      vdd              trial_b      1000

* ------------------------------------------------------------ code, set by the search
v_code0        code0_drv        0            0
r_code0        code0_drv        code0        1000
v_code0_b      code0_b_drv      0            0
r_code0_b      code0_b_drv      code0_b      1000
v_code1        code1_drv        0            0
r_code1        code1_drv        code1        1000
v_code1_b      code1_b_drv      0            0
r_code1_b      code1_b_drv      code1_b      1000
v_code2        code2_drv        0            0
r_code2        code2_drv        code2        1000
v_code2_b      code2_b_drv      0            0
r_code2_b      code2_b_drv      code2_b      1000
v_code3        code3_drv        0            0
r_code3        code3_drv        code3        1000
v_code3_b      code3_b_drv      0            0
r_code3_b      code3_b_drv      code3_b      1000
v_code4        code4_drv        0            0
r_code4        code4_drv        code4        1000
v_code4_b      code4_b_drv      0            0
r_code4_b      code4_b_drv      code4_b      1000
v_code5        code5_drv        0            0
r_code5        code5_drv        code5        1000
v_code5_b      code5_b_drv      0            0
r_code5_b      code5_b_drv      code5_b      1000

* ------------------------------------------------------------ sensor and comparator idle
r_ladder_amp   0                ladder_amp   1000
r_ladder_amp_b vdd              ladder_amp_b 1000
r_ladder_dir   0                ladder_dir   1000
r_ladder_dir_b vdd              ladder_dir_b 1000
r_sense_az     vdd              sense_az     1000
r_sense_az_b   0                sense_az_b   1000
r_ladder_az    vdd              ladder_az    1000
r_ladder_az_b  0                ladder_az_b  1000
r_rst_p        vdd              rst_p        1000
r_rst_p_b      0                rst_p_b      1000
r_samp_c       0                samp_c       1000
r_samp_c_b     vdd              samp_c_b     1000
r_rst_n        vdd              rst_n        1000
r_rst_n_b      0                rst_n_b      1000
r_samp_2c      0                samp_2c      1000
r_samp_2c_b    vdd              samp_2c_b    1000
r_latch        0                latch        1000
r_latch_b      vdd              latch_b      1000

* ------------------------------------------------------------ stage
xdut vdd 0 rf_in rf_out iref en en_b sensor_en sensor_en_b
+ code0 code1 code2 code3 code4 code5 code0_b code1_b code2_b code3_b code4_b code5_b
+ trial trial_b ladder_amp ladder_amp_b ladder_dir ladder_dir_b sense_az sense_az_b ladder_az ladder_az_b
+ rst_p rst_p_b samp_c samp_c_b rst_n rst_n_b samp_2c samp_2c_b latch latch_b decision labsweet_analog
cdec           decision         0            5f

* ------------------------------------------------------------ source and mixer load
* The mixer's 200 ohm is the next stage's input, so its noise is left out.
vsrc           emf              0            dc 0 ac 1
rsrc           emf              rf_in        50
rload          rf_out           0            200 noisy=0
cload          rf_out           0            150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rf_out) vsrc lin 22 0.3e9 2.4e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc

.end
