trial bench
.include circuits/lna_core.spice
vdd vdd 0 {vdd}
x1 a vdd 0 lna_core
XQ1 c b e 0 npn13G2 Nx=10
vb b 0 0.9
vc c 0 1.0
ve e 0 0
XR1 b c 0 rppd w=1u l=10u
XN1 c b 0 0 sg13_lv_nmos w=1u l=0.13u
.control
op
print i(vc)
echo "x = 1.5"
.endc
.end
