* ----------------------------------------------------------------------------
* cascode.spice  input cascode and steering pair
* ----------------------------------------------------------------------------

.subckt cascode base emit out cb q3b vdd vss

* input device, 3 x Nx=10 at 6 mA (0.2 mA per emitter) puts the noise
* optimum near 110 + j90 ohm, which the pad and Lb reach from 50 ohm
xq1a   casc base emit vss  npn13G2  Nx=10
xq1b   casc base emit vss  npn13G2  Nx=10
xq1c   casc base emit vss  npn13G2  Nx=10

* signal cascode, 20 emitters keep 0.3 mA per emitter and the cascode
* node near 5 ohm in both gain modes
xq2a   out  cb   casc vss  npn13G2  Nx=10
xq2b   out  cb   casc vss  npn13G2  Nx=10

* steering device, 9:2 area to Q2 gives 20 log(11/2) = 14.8 dB
xq3a   vdd  q3b  casc vss  npn13G2  Nx=10
xq3b   vdd  q3b  casc vss  npn13G2  Nx=10
xq3c   vdd  q3b  casc vss  npn13G2  Nx=10
xq3d   vdd  q3b  casc vss  npn13G2  Nx=10
xq3e   vdd  q3b  casc vss  npn13G2  Nx=10
xq3f   vdd  q3b  casc vss  npn13G2  Nx=10
xq3g   vdd  q3b  casc vss  npn13G2  Nx=10
xq3h   vdd  q3b  casc vss  npn13G2  Nx=10
xq3i   vdd  q3b  casc vss  npn13G2  Nx=10

* cascode base, about 500 ohm drops 12 mV of base current
xrcb   vdd  cb   vss       rppd     w=1u  l=1.6u
xccb   cb   vss            cap_cmim w=36u l=36u
* 4.5 pF holds Q3's base at low impedance against its small RF beta, so the
* step reaches 14.5 dB rather than 13.6 dB
xcq3   q3b  vss            cap_cmim w=55u l=55u

.ends cascode
