* small_signal.sp  transistor S-parameters and noise for the model fit
.include circuits/coils.spice
.include circuits/input_network.spice
.include benches/fixture.spice

* ============================================================================
* Supply and control, shared by the three copies
* ============================================================================
vdd     vdd   0            {vdd}
ven     en_drive   0       {vdd}
ren     en_drive   en      1k
vgsel   gsel_drive 0       {vdd}
rgsel   gsel_drive gsel    1k
vgmid   gmid_drive 0       0
rgmid   gmid_drive gmid    1k

* ============================================================================
* Application: 50 ohm port through the input network
* ============================================================================
xiref1  iref1              bench_iref
vport1  port1 0            dc 0 ac 1 portnum 1 z0 50
vport2  out1  0            dc 0 ac 1 portnum 2 z0 50
xin1    port1 rfin1 0      input_network
xapp    rfin1 out1 vdd 0 0 iref1 en gsel gmid  lna

* ============================================================================
* Bare amplifier: ports at RFIN and RFOUT
* ============================================================================
xiref2  iref2              bench_iref
vport3  rfin2 0            dc 0 ac 1 portnum 3 z0 50
vport4  out2  0            dc 0 ac 1 portnum 4 z0 50
xbare   rfin2 out2 vdd 0 0 iref2 en gsel gmid  lna

* ============================================================================
* Noise: source at 290 K, noiseless load
* ============================================================================
* temp=-10.15 gives 290 K at every corner, as in noise_hg.sp
xiref3  iref3              bench_iref
vsource source 0           dc 0 ac 1
rsource source port3       50 temp=-10.15
xin3    port3 rfin3 0      input_network
xnoise  rfin3 out3 vdd 0 0 iref3 en gsel gmid  lna
rload   out3  0            50 noisy=0

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat i(vdd) v(iref2)
set supply = $&v(vdd)
sp lin 36 6e9 9.5e9
wrdata sp_hg.dat s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
noise v(out3) vsource lin 36 6e9 9.5e9
setplot noise1
wrdata noise_hg.dat inoise_spectrum onoise_spectrum

alter vgmid dc=$supply
sp lin 36 6e9 9.5e9
wrdata sp_mg.dat s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
noise v(out3) vsource lin 36 6e9 9.5e9
setplot noise3
wrdata noise_mg.dat inoise_spectrum onoise_spectrum

alter vgmid dc=0
alter vgsel dc=0
sp lin 36 6e9 9.5e9
wrdata sp_lg.dat s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
noise v(out3) vsource lin 36 6e9 9.5e9
setplot noise5
wrdata noise_lg.dat inoise_spectrum onoise_spectrum
.endc
.end
