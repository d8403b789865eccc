* pad3db_noise.cir  3 dB matched 50 ohm T pad for .noise
* dtemp=-10.15 from the 27 C circuit puts every resistor at 290 K. Do not
* write temp=16.85 here, since ngspice 45 then sets the resistance at 16.85 C
* but the thermal noise at TNOM + 16.85 K, which is 317 K.
.options temp=27 tnom=27
vs src 0 dc 0 ac 1
rs src in 50 dtemp=-10.15
r1 in mid 8.5499 dtemp=-10.15
r2 mid 0 141.93 dtemp=-10.15
r3 mid out 8.5499 dtemp=-10.15
rl out 0 50 noisy=0
.noise v(out) vs lin 21 7e9 8.5e9
.control
run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata pad3db_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
