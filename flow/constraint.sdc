# ----------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the trim search
# ----------------------------------------------------------------------------
# Times in ns, loads in pF. Ports only, so that a flat layout reads it too.

# ---- Clock -----------------------------------------------------------------

create_clock -name CLK_REF -period 500 [get_ports CLK_REF]
set_clock_uncertainty -setup 0.20 [get_clocks CLK_REF]
set_clock_uncertainty -hold 0.05 [get_clocks CLK_REF]

# ---- Derates ---------------------------------------------------------------

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ---- Port environment ------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---- Platform inputs -------------------------------------------------------
# Launched by the platform's CLK_REF registers, with its logic and wiring.
# RST_N is released in that domain too, so recovery and removal hold.

set platform_inputs [get_ports {RST_N START LOAD RANGE_IN[*] CODE_IN[*]}]
set_input_delay -clock CLK_REF -max 50.0 $platform_inputs
set_input_delay -clock CLK_REF -min 0.5 $platform_inputs

# ---- Outputs ---------------------------------------------------------------
# RANGE and CODE drive static analog inputs, the rest the platform.

set_output_delay -clock CLK_REF -max 50.0 [all_outputs]
set_output_delay -clock CLK_REF -min 0.0 [all_outputs]

# ---- Oscillator ------------------------------------------------------------
# OSC is asynchronous to CLK_REF and enters a two-flop synchroniser.
# Bound the wire to the first stage instead of cutting it, and drop the hold
# check, which has no meaning between unrelated edges. The input delay only
# gives the timer a start point, since the max delay replaces the period.

set_input_delay -clock CLK_REF 0.0 [get_ports OSC]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports OSC]
set_false_path -hold -from [get_ports OSC]
