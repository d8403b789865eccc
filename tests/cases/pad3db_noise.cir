* lamband test case: 3 dB matched 50 ohm T pad, .noise with everything at 290 K
* (read by tests/test_noise.py; expected NF = loss = 3.000 dB)
*
* Temperatures: the circuit runs at 27 C, and dtemp=-10.15 puts each pad
* resistor and the source resistor at 16.85 C = 290 K.  The load is
* noiseless (noisy=0).  Do NOT write temp=16.85 here: in ngspice 45 that
* sets the resistance at 16.85 C but the thermal noise at TNOM + 16.85 K
* = 317 K (see rs_temp_quirk.cir and test_ngspice_resistor_temp_quirk).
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
