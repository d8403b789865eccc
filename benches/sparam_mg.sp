* sparam_mg.sp  mid-gain S-parameters, 0.1 to 30 GHz
.param gain_select={vdd} mid_select={vdd}
.include benches/sparam.inc
.end
