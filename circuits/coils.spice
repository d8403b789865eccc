* ----------------------------------------------------------------------------
* coils.spice  lumped coil and bond wire models
* ----------------------------------------------------------------------------

* ============================================================================
* On-chip spiral, Q of 12 at 7.7 GHz
* ============================================================================
* The series resistance is set from the quality factor at the band centre and
* is also the DC resistance. Oxide capacitance of about 20 fF per nH sits on
* each port over a lossy substrate, so the coil self-resonates well above the
* band and the model stays passive up to 30 GHz.
.subckt spiral a b vss l=1n
.param q       = 12
.param f0      = 7.7e9
.param rs      = {6.283185307*f0*l/q}
.param cox     = {10e-15 + 20e-15*l/1e-9}
.param rsub    = 300
lcoil   a   mid            {l}
rcoil   mid b              {rs}
coxa    a   suba           {cox}
rsuba   suba vss           {rsub}
coxb    b   subb           {cox}
rsubb   subb vss           {rsub}
.ends spiral

* ============================================================================
* Off-chip board inductor, Q of 40 at 7.7 GHz
* ============================================================================
.subckt board_coil a b l=1n
.param q       = 40
.param f0      = 7.7e9
.param rs      = {6.283185307*f0*l/q}
.param cpar    = 40e-15
lcoil   a   mid            {l}
rcoil   mid b              {rs}
cpar    a   b              {cpar}
.ends board_coil

* ============================================================================
* Bond wire, 500 pH
* ============================================================================
* Skin-effect resistance of a 1 mm, 25 um gold wire near 8 GHz.
.subckt bondwire a b l=500p
lwire   a   mid            {l}
rwire   mid b              0.3
.ends bondwire

* ============================================================================
* On-chip spiral over a patterned ground shield, Q of 12 at 7.7 GHz
* ============================================================================
* The shield takes the oxide capacitance to its own ground without the
* substrate's loss, so the coil keeps the Q of 12 of its series resistance.
* Over bare substrate a 4 nH coil would lose most of it: 90 fF through
* 300 ohm takes its Q at 7.7 GHz to about 1.4.
.subckt spiral_shielded a b shield l=1n
.param q       = 12
.param f0      = 7.7e9
.param rs      = {6.283185307*f0*l/q}
.param cox     = {10e-15 + 20e-15*l/1e-9}
lcoil   a   mid            {l}
rcoil   mid b              {rs}
coxa    a   shield         {cox}
coxb    b   shield         {cox}
.ends spiral_shielded
