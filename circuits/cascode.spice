* ----------------------------------------------------------------------------
* cascode.spice  input cascode and steering pair
* ----------------------------------------------------------------------------

.subckt cascode base emit out cb q3b q3m vdd vss

* input device, 3 x Nx=10 at 6 mA (0.2 mA per emitter) puts the noise
* optimum near 110 + j90 ohm, which the pad and Lb reach from 50 ohm
xq1a   casc base emit vss  npn13G2  Nx=10
xq1b   casc base emit vss  npn13G2  Nx=10
xq1c   casc base emit vss  npn13G2  Nx=10

* signal cascode, 20 emitters keep 0.3 mA per emitter and the cascode
* node near 5 ohm in both gain modes
xq2a   out  cb   casc vss  npn13G2  Nx=10
xq2b   out  cb   casc vss  npn13G2  Nx=10

* steering device, 9:2 area to Q2 gives 20 log(11/2) = 14.8 dB in low gain.
* Six units on q3b and the mid group of three on q3m; low gain ties both.
xq3a   vq3  q3b  casc vss  npn13G2  Nx=10
xq3b   vq3  q3b  casc vss  npn13G2  Nx=10
xq3c   vq3  q3b  casc vss  npn13G2  Nx=10
xq3d   vq3  q3b  casc vss  npn13G2  Nx=10
xq3e   vq3  q3b  casc vss  npn13G2  Nx=10
xq3f   vq3  q3b  casc vss  npn13G2  Nx=10

* mid group, 3:2 to Q2 would give 20 log(5/2) = 8.0 dB; the feedback from the
* tank, whose loop gain falls with the tank's share, takes it to 6.5 to 6.8 dB
* (2 units gave 4.9 to 5.1 dB)
xq3g   vq3  q3m  casc vss  npn13G2  Nx=10
xq3h   vq3  q3m  casc vss  npn13G2  Nx=10
xq3i   vq3  q3m  casc vss  npn13G2  Nx=10

* cascode base, about 500 ohm drops 12 mV of base current
xrcb   vdd  cb   vss       rppd     w=1u  l=1.6u

* ----------------------------------------------------------------------------
* base decoupling, one unit drawn against each base
* ----------------------------------------------------------------------------
* A common-base stage whose base sees an inductance shows a negative
* resistance at its emitter. Each unit returns through its own rppd, which
* holds mu above 1 to 100 GHz with 60 pH in each Q2 unit and 30 pH in each Q3
* unit. The Q2 units' rppd cost 0.44 dB of high-gain S11 at ss_hot on the
* schematic (-11.54 dB, against -11.98 dB with them shorted).

* Q2, 0.98 pF and 10 ohm a unit
xccba  cb   cbda           cap_cmim w=22u l=30u
xrcba  cbda vss  vss       rppd     w=20u l=0.5u
xccbb  cb   cbdb           cap_cmim w=22u l=30u
xrcbb  cbdb vss  vss       rppd     w=20u l=0.5u

* Q3, 4.4 pF in all (2.9 pF on q3b, 1.5 pF on q3m) holds its base against its
* small RF beta, so the step reaches 14.4 dB rather than 13.6 dB; 17 ohm a unit
xcq3a  q3b  q3da           cap_cmim w=22u l=15u
xrq3a  q3da vss  vss       rppd     w=12u l=0.5u
xcq3b  q3b  q3db           cap_cmim w=22u l=15u
xrq3b  q3db vss  vss       rppd     w=12u l=0.5u
xcq3c  q3b  q3dc           cap_cmim w=22u l=15u
xrq3c  q3dc vss  vss       rppd     w=12u l=0.5u
xcq3d  q3b  q3dd           cap_cmim w=22u l=15u
xrq3d  q3dd vss  vss       rppd     w=12u l=0.5u
xcq3e  q3b  q3de           cap_cmim w=22u l=15u
xrq3e  q3de vss  vss       rppd     w=12u l=0.5u
xcq3f  q3b  q3df           cap_cmim w=22u l=15u
xrq3f  q3df vss  vss       rppd     w=12u l=0.5u
xcq3g  q3m  q3dg           cap_cmim w=22u l=15u
xrq3g  q3dg vss  vss       rppd     w=12u l=0.5u
xcq3h  q3m  q3dh           cap_cmim w=22u l=15u
xrq3h  q3dh vss  vss       rppd     w=12u l=0.5u
xcq3i  q3m  q3di           cap_cmim w=22u l=15u
xrq3i  q3di vss  vss       rppd     w=12u l=0.5u

* ----------------------------------------------------------------------------
* Q3 collector return
* ----------------------------------------------------------------------------
* The diverted current circulates in its own decap, one 0.98 pF unit over
* each Q3, and reaches VDD only through 14 ohm, so it shares no impedance with
* the tank's cold end. 24 um carries the 4.9 mA of low gain at 125 C with room for the
* vias of its heads.
xrq3   vdd  vq3  vss       rppd     w=24u l=1u
xcr3a  vq3  vss            cap_cmim w=22u l=30u
xcr3b  vq3  vss            cap_cmim w=22u l=30u
xcr3c  vq3  vss            cap_cmim w=22u l=30u
xcr3d  vq3  vss            cap_cmim w=22u l=30u
xcr3e  vq3  vss            cap_cmim w=22u l=30u
xcr3f  vq3  vss            cap_cmim w=22u l=30u
xcr3g  vq3  vss            cap_cmim w=22u l=30u
xcr3h  vq3  vss            cap_cmim w=22u l=30u
xcr3i  vq3  vss            cap_cmim w=22u l=30u

.ends cascode
