* ----------------------------------------------------------------------------
* fixture.spice  bench reference current for IREF
* ----------------------------------------------------------------------------

* ============================================================================
* Bench reference current, PMOS mirror on its own 1.5 V supply
* ============================================================================
* The mirror output goes to its compliance when the core opens the IREF
* path, as a bias generator on the radio die would.
.subckt bench_iref iref
vbench  supply 0           1.5
iideal  gate   0           200u
xmp1    gate gate supply supply  sg13_lv_pmos  w=20u l=1u ng=4 as=6p ad=6p ps=24u pd=24u
xmp2    iref gate supply supply  sg13_lv_pmos  w=20u l=1u ng=4 as=6p ad=6p ps=24u pd=24u
.ends bench_iref
