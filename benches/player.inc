* LOGIC STAND-IN
* Flops clocked by the drivers' own CLKL launch the bench's selects, XFER and VALID, through
* the same bridges and 200 Ohm as the logic's outputs, so they move inside the drivers'
* blanking windows at every corner.
.model player_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model player_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model player_invert d_inverter rise_delay=1p fall_delay=1p
.model player_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n
ACLKL [clkl] [d_clkl] player_in
ACLKLN d_clkl d_clkln player_invert
