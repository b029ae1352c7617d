* ==============================================================================
* fixture.inc - bench-only bias stand-ins for block benches
* ==============================================================================

* npn tail unit: npn13G2 Nx=1 over rppd 0.5u x 5.5u, 100 uA
.subckt fixture_vbcml vbcml vcc vss
iref  vcc nd   100u
xqd   nd  nd   ne  vss npn13G2 Nx=1
xre   ne  vss  vss rppd w=0.5u l=5.5u
ebuf  vbcml vss nd vss 1
.ends fixture_vbcml

* sg13_hv_nmos tail unit: w=10u l=0.5u, 100 uA
.subckt fixture_vbn vbn vcc vss
iref  vcc vbn  100u
xmd   vbn vbn  vss vss sg13_hv_nmos w=10u l=0.5u
.ends fixture_vbn
