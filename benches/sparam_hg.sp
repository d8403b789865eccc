* sparam_hg.sp  high-gain S-parameters, 0.1 to 30 GHz
.param gain_select={vdd} mid_select=0
.include benches/sparam.inc
.end
