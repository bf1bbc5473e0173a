* ---------------------------------------------------------------------------
* load_cosim_missing.cir  Sequencer library that does not exist
* ---------------------------------------------------------------------------
* A deck body for run_deck with header=False, which adds the title and .end.
* ngspice prints the failed load and still runs the transient to the end.

.model missing_sim d_cosim simulation="$ROOT/tests/cases/missing_sequencer.so" delay=100p
.model to_digital  adc_bridge in_low=0.6 in_high=1.2

vclk   clk  0  pulse(0 1.8 5n 100p 100p 10n 20n)
rclk   clk  0  1k

abridge [clk] [digital_clk] to_digital
asequencer [digital_clk] [digital_out] missing_sim

.control
set num_threads=1
tran 0.1n 40n
print v(clk)[5]
.endc
