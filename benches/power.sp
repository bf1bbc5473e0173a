Labsweet stage: supply power with the calibration idle
* ==========================================================================
* power.sp    Supply power with calibration idle, whole stage
* ==========================================================================

.options klu
.include spice/labsweet_analog.spice
.include spice/labsweet.spice

.model labsweet_cal_sim d_cosim simulation="$ROOT/build/cosim/labsweet_cal_cosim.so" delay=100p

* ------------------------------------------------------------ supply and reference
vdd            vdd              0            {vdd}
iref           vdd              iref         20u

* ------------------------------------------------------------ clock, enable and cal_start
* Enable is high through the operating point, so the stage starts warm. The
* sequencer leaves reset at the second clock edge, and its code steps from 0
* to the reset code at the first. The auxiliary feed and the regulator settle
* that step within about 1 us, so the average starts at 1.5 us. The clock runs
* 8 cycles, which take the sequencer out of reset, pauses while the stage
* settles (its edges through the input buffers set most of the time steps), and
* runs again from 1.29 us on the same edges, 10 cycles before the average.
vclk_burst     clk_burst        0            pulse(0 {vdd} 10n 200p 200p 9.8n 20n 8)
vclk           clk_src          clk_burst    pulse(0 {vdd} 1.29u 200p 200p 9.8n 20n)
rclk           clk_src          clk          50
venable        enable_src       0            dc {vdd}
renable        enable_src       enable       1k
vstart         start_src        0            dc 0
rstart         start_src        cal_start    1k

* ------------------------------------------------------------ stage and loads
xdut vdd 0 rf_in rf_out iref clk enable cal_start code0 code1 code2 code3 code4 code5 cal_done labsweet
rsrc           rf_in            0            50
rload          rf_out           0            200
cload          rf_out           0            150f
ccode0         code0            0            1p
ccode1         code1            0            1p
ccode2         code2            0            1p
ccode3         code3            0            1p
ccode4         code4            0            1p
ccode5         code5            0            1p
ccal_done      cal_done         0            1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 1.9u 0 1n
let supply_power = -v(vdd) * i(vdd)
wrdata power.txt supply_power
.endc

.end
