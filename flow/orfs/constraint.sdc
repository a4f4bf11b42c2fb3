# ------------------------------------------------------------------------------------------------
# constraint.sdc: timing constraints of tiq5_logic (ports only), CLK 8 MHz, frame of 8 cycles
# ------------------------------------------------------------------------------------------------
# clock: 8 MHz
create_clock -name CLK -period 125 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# derates: 5% early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads (pF)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets from the registers' mean clock arrival ('-clock CLK' before the tree)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# T[31:1]: from the level shifters, stable from the edge that starts cycle 6;
# sampled at the edge that ends cycle 7 (two cycles later)
set t_in [get_ports {T[*]}]
set_input_delay {*}$outside -max 0 $t_in
# T moves again only after that capture edge: TRK rises on it
set_input_delay {*}$outside -min 0 $t_in
set_multicycle_path -setup 2 -from $t_in
set_multicycle_path -hold 1 -from $t_in

# PD: asynchronous; its release is synchronised inside, its assertion resets within 10 ns
set_input_delay {*}$outside 0 [get_ports PD]
set_max_delay 10 -from [get_ports PD]
# PD: no hold bound (asynchronous assertion)
set_false_path -hold -from [get_ports PD]

# TRK, TRKB: to the sample switch, settled within 5 ns of the edge
set_output_delay {*}$outside -max 120 [get_ports {TRK TRKB}]
set_output_delay {*}$outside -min 0 [get_ports {TRK TRKB}]

# CODE, DOUT, SYNC: read on the next CLK rising edge; 30% of the cycle for wires and setup
set o_word [get_ports {CODE[*] DOUT SYNC}]
set_output_delay {*}$outside -max 37.5 $o_word
set_output_delay {*}$outside -min 0 $o_word
