* ==============================================================================
* fixture.inc - bench-only bias stand-in for block benches
* ==============================================================================
* Block benches use this until the bias block joins them: the unit tail
* reference (npn13G2, 100 uA into rppd 0.5u x 5.5u) with an ideal buffer.

.subckt fixture_vbcml vbcml vcc vss
iref  vcc nd   100u
xqd   nd  nd   ne  vss npn13G2 Nx=1
xre   ne  vss  vss rppd w=0.5u l=5.5u
ebuf  vbcml vss nd vss 1
.ends fixture_vbcml
