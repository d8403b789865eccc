* sparam_lg.sp  low-gain S-parameters, 0.1 to 30 GHz
.param gain_select=0 mid_select=0
.include benches/sparam.inc
.end
