* rs_temp_quirk.cir  resistor noise temperature under temp and dtemp
* ngspice 45 gives temp=16.85 a noise temperature of TNOM + 16.85 K, which is
* 317 K, while dtemp=-10.15 gives 290 K. Each source resistor is the only noisy
* part of its circuit, so inoise^2 = 4 k T Rs gives its noise temperature.
.options temp=27 tnom=27
vs src 0 dc 0 ac 1
rs src out 50 temp=16.85
rl out 0 50 noisy=0
vs2 src2 0 dc 0 ac 1
rs2 src2 out2 50 dtemp=-10.15
rl2 out2 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(out) vs lin 3 7e9 8.5e9
setplot noise1
wrdata rs_temp_param.dat inoise_spectrum onoise_spectrum
noise v(out2) vs2 lin 3 7e9 8.5e9
setplot noise3
wrdata rs_dtemp_param.dat inoise_spectrum onoise_spectrum
.endc
.end
