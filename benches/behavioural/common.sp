* behavioural stand-ins, shared models
.model bhv_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model bhv_dac dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p input_load=1e-15)
.model bhv_ff d_dff(clk_delay=8p set_delay=8p reset_delay=8p ic=0 rise_delay=1p fall_delay=1p)
.model bhv_and d_and(rise_delay=4p fall_delay=4p input_load=1e-15)
.model bhv_or d_or(rise_delay=4p fall_delay=4p input_load=1e-15)
.model bhv_nor d_nor(rise_delay=4p fall_delay=4p input_load=1e-15)
.model bhv_inv d_inverter(rise_delay=4p fall_delay=4p input_load=1e-15)
.model bhv_xor d_xor(rise_delay=4p fall_delay=4p input_load=1e-15)
.model bhv_one d_pullup(load=1e-15)
.model bhv_zero d_pulldown(load=1e-15)
.model bhv_pulse d_buffer(rise_delay=12p fall_delay=12p input_load=1e-15)
.model bhv_window d_buffer(rise_delay=50p fall_delay=1p input_load=1e-15)
.model bhv_reset d_buffer(rise_delay=20p fall_delay=1p input_load=1e-15)
.func bhv_hi(x) {0.5*(1 + tanh((x - vdd/2)/0.02))}
