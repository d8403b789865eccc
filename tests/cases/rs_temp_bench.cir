* rs_temp_bench.cir  source resistor of the noise bench at three temperatures
vs src 0 dc 0 ac 1
rs src out 50 temp=-10.15
rl out 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
option temp=-40
noise v(out) vs lin 3 7e9 8.5e9
setplot noise1
wrdata rs_bench_cold.dat inoise_spectrum onoise_spectrum
option temp=27
noise v(out) vs lin 3 7e9 8.5e9
setplot noise3
wrdata rs_bench_typical.dat inoise_spectrum onoise_spectrum
option temp=125
noise v(out) vs lin 3 7e9 8.5e9
setplot noise5
wrdata rs_bench_hot.dat inoise_spectrum onoise_spectrum
.endc
.end
