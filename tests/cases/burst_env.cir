* burst_env.cir  7.7 GHz tone with two known wake envelopes
.param f0=7.7e9
ben en 0 v = u(time-20n)*u(200n-time) + u(time-220n)
bout out 0 v = sin(2*3.14159265358979*f0*time) *
+ ( u(time-20n)*u(200n-time)*50m*(1-exp(-(time-20n)/10n))
+ + u(time-220n)*20m*(1-exp(-(time-220n)/25n)) )
vdd vdd 0 1.5
bload vdd 0 i = 4m + 2m*v(en) + 1m*time/400n
bq2 q2e 0 v = 1m + 3m*time/400n
bvce vce 0 v = 1.2 - 0.5*time/400n
rq2 q2e 0 1k
rvce vce 0 1k
ren en 0 1k
rout out 0 1k
.tran 6p 400n 0 6p
.control
run
let i_q2e = v(q2e)
let vce_q1 = v(vce)
set wr_singlescale
set wr_vecnames
wrdata burst_env.dat v(out) v(en) i(vdd) i_q2e vce_q1
.endc
.end
