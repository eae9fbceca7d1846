# dactap_ctrl constraints; asap7 times are in ps and loads in fF
current_design dactap_ctrl

# ck4 is the input clock divided by four: 600 MHz at the top of the 2.4 GHz range
set ck4_period 1667
create_clock -name ck4 -period $ck4_period [get_ports ck4]
# the divider's output jitters by a few ps, and the tree's skew is not yet known at synthesis
set_clock_uncertainty 20 [get_clocks ck4]

# The register port is synchronous to ck4: a host launches from ck4 and captures on ck4, with
# 30% of the period outside this block on each side
set reg_inputs  [get_ports {addr* we wdata*}]
set_input_delay  [expr {0.3 * $ck4_period}] -clock ck4 $reg_inputs
set_input_delay  0 -min -clock ck4 $reg_inputs
set_output_delay [expr {0.3 * $ck4_period}] -clock ck4 [get_ports rdata*]
set_output_delay 0 -min -clock ck4 [get_ports rdata*]

# Controls to the analog blocks leave flip-flops and settle within a cycle at the blocks;
# they cross no other clock on this side
set analog_outputs [get_ports {bias_en pump_en park fast slow start icp* band* locked}]
set_output_delay [expr {0.3 * $ck4_period}] -clock ck4 $analog_outputs
set_output_delay 0 -min -clock ck4 $analog_outputs

# late and inwin come from the line's clock and pass two-flip-flop synchronisers; ckok and
# rst_n clear their reset synchronisers asynchronously and are released through them
set async_inputs [get_ports {late inwin ckok rst_n}]
set_input_delay 0 -clock ck4 $async_inputs
set_false_path -from $async_inputs

# Port drive and load: an x2 buffer drives each input; each output drives a few fF of wire and gates
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 3 [all_outputs]
