# tupnbl_ctrl at 50 MHz beside the core

create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set soc_inputs [get_ports {CEN WEN A[*] D[*] PUF_REQ}]
set soc_outputs [get_ports {READY PUF_VALID CAL_FAIL CAL_CODE[*]}]
set core_outputs [get_ports {CORE_A[*] RD WR CLR RWR RDATA CODE[*] DIN[*] RAMP_EN HDR_N VCLAMP}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# SoC side: its flops launch and capture at CLK rise, with 6 ns of its own logic
# each way. The least input delay is 0, so that the controller alone holds
# the core's hold, whatever the SoC's clock-to-output.
set_input_delay -clock clk -max 6.0 $soc_inputs
set_input_delay -clock clk -min 0.0 $soc_inputs
set_output_delay -clock clk -max 6.0 $soc_outputs
set_output_delay -clock clk -min 0.0 $soc_outputs

# Core side: its latches close at CLK rise with 0.1 ns of hold at the pins, and
# an input settled 0.20 ns ahead of CLK rise is taken at every corner. With
# 0.1 ns for the wiring between, that asks 0.3 ns before and 0.2 ns after.
set_output_delay -clock clk -max 0.3 $core_outputs
set_output_delay -clock clk -min -0.2 $core_outputs

# RQ settles as the replica write pulse ends, at most 7 ns after CLK rise, and
# is taken at CLK fall. It changes no sooner than CLKC, 0.18 ns after CLK.
set_input_delay -clock clk -max 7.0 [get_ports RQ]
set_input_delay -clock clk -min 0.18 [get_ports RQ]

# RST_N is asynchronous and released through the two-flop synchroniser, so it
# keeps only a bound on its reach into the flops' clears.
set_input_delay -clock clk 0.0 [get_ports RST_N]
set_max_delay 10.0 -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
