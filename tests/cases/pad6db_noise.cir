* pad6db_noise.cir  6 dB matched 50 ohm pi pad for .noise
* dtemp=-10.15 from the 27 C circuit puts every resistor at 290 K.
.options temp=27 tnom=27
vs src 0 dc 0 ac 1
rs src in 50 dtemp=-10.15
rp1 in 0 150.476 dtemp=-10.15
rser in out 37.3519 dtemp=-10.15
rp2 out 0 150.476 dtemp=-10.15
rl out 0 50 noisy=0
.noise v(out) vs lin 21 7e9 8.5e9
.control
run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata pad6db_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
