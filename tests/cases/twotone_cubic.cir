* twotone_cubic.cir  two tones through a memoryless cubic
* a3 = -(4/3) a1 / Aip3^2 puts the input intercept at 0.1 V peak, -10 dBm.
.param a1=10 a2=3 aip3=0.1 a3={-4/3*a1/(aip3*aip3)}
vt1 x m sin(0 1m 7.7e9)
vt2 m 0 sin(0 1m 7.71e9)
rx x 0 1k
bout out 0 v = a1*v(x) + a2*v(x)*v(x) + a3*v(x)*v(x)*v(x)
rout out 0 1k
* tight tolerances: with the default vntol (1 uV) Newton leaves errors near the
* 1 uV IM3 level itself, and IIP3 reads 0.36 dB off
.options reltol=1e-7 vntol=1e-12 abstol=1e-15
.tran 6p 260n 0 6p
.control
run
set wr_singlescale
set wr_vecnames
wrdata twotone_cubic.dat v(out) v(x)
.endc
.end
