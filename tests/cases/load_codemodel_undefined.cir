* ---------------------------------------------------------------------------
* load_codemodel_undefined.cir  Code model instance with no model card
* ---------------------------------------------------------------------------
* A deck body for run_deck with header=False, which adds the title and .end.

.model to_digital adc_bridge in_low=0.6 in_high=1.2

vclk   clk  0  pulse(0 1.8 5n 100p 100p 10n 20n)
rclk   clk  0  1k

abridge  [clk] [digital_clk] to_digital
ainvert  digital_clk digital_out nokit_inverter

.control
set num_threads=1
tran 0.1n 40n
print v(clk)[5]
.endc
