* ==============================================================================
* gray_decoder.spice - Gray to thermometer CML decoder
* ==============================================================================

.subckt gray_decoder msb_p msb_n lsb_p lsb_n t1_p t1_n t2_p t2_n t3_p t3_n
+ vbn vbcml vcc vss

* ------------------------------------------------------------------------------
* lsb level shift
* ------------------------------------------------------------------------------
* The lower pairs take lsb one VBE down. Each follower pulls down 0.4 mA so
* that its falling edge into three lower bases keeps pace with the msb path.

xqf_p  vcc lsb_p ls_p vss npn13G2 Nx=1                        $ 0.4 mA, well under ICMAX
xqf_n  vcc lsb_n ls_n vss npn13G2 Nx=1                        $ 0.4 mA, well under ICMAX
xmf_p  ls_p  vbn vss vss sg13_hv_nmos w=10u l=0.5u m=4        $ 4 units, 0.4 mA
xmf_n  ls_n  vbn vss vss sg13_hv_nmos w=10u l=0.5u m=4        $ 4 units, 0.4 mA

* ------------------------------------------------------------------------------
* t1 = msb or lsb
* ------------------------------------------------------------------------------
* A set lsb bypasses the msb pair through a cascode held at vcc, which keeps
* the lower pair's VCE as low as in the msb branch.

xr1_p  vcc t1_p vss rppd w=0.9u l=0.70u                      $ 0.25 V at 0.9 mA, 1 mA/um
xr1_n  vcc t1_n vss rppd w=0.9u l=0.70u                      $ 0.25 V at 0.9 mA, 1 mA/um
xq1_mp t1_n msb_p u1 vss npn13G2 Nx=1                         $ 0.9 mA, near peak fT
xq1_mn t1_p msb_n u1 vss npn13G2 Nx=1                         $ 0.9 mA, near peak fT
xq1_c  t1_n vcc   c1 vss npn13G2 Nx=1                         $ matches the msb branch
xq1_lp c1   ls_p  e1 vss npn13G2 Nx=1                         $ 0.9 mA, near peak fT
xq1_ln u1   ls_n  e1 vss npn13G2 Nx=1                         $ 0.9 mA, near peak fT
xm1    e1   vbn vss vss sg13_hv_nmos w=10u l=0.5u m=9         $ 9 units, 0.9 mA

* ------------------------------------------------------------------------------
* t2 = msb
* ------------------------------------------------------------------------------
* Both lsb branches carry an msb pair, so t2 sees the same two-level path
* and load as t1 and t3.

xr2_p  vcc t2_p vss rppd w=0.9u l=0.70u                      $ 0.25 V at 0.9 mA, 1 mA/um
xr2_n  vcc t2_n vss rppd w=0.9u l=0.70u                      $ 0.25 V at 0.9 mA, 1 mA/um
xq2_ap t2_n msb_p u2a vss npn13G2 Nx=1                        $ 0.9 mA, near peak fT
xq2_an t2_p msb_n u2a vss npn13G2 Nx=1                        $ 0.9 mA, near peak fT
xq2_bp t2_n msb_p u2b vss npn13G2 Nx=1                        $ 0.9 mA, near peak fT
xq2_bn t2_p msb_n u2b vss npn13G2 Nx=1                        $ 0.9 mA, near peak fT
xq2_lp u2a  ls_p  e2 vss npn13G2 Nx=1                         $ 0.9 mA, near peak fT
xq2_ln u2b  ls_n  e2 vss npn13G2 Nx=1                         $ 0.9 mA, near peak fT
xm2    e2   vbn vss vss sg13_hv_nmos w=10u l=0.5u m=9         $ 9 units, 0.9 mA

* ------------------------------------------------------------------------------
* t3 = msb and not lsb
* ------------------------------------------------------------------------------

xr3_p  vcc t3_p vss rppd w=0.9u l=0.70u                      $ 0.25 V at 0.9 mA, 1 mA/um
xr3_n  vcc t3_n vss rppd w=0.9u l=0.70u                      $ 0.25 V at 0.9 mA, 1 mA/um
xq3_mp t3_n msb_p u3 vss npn13G2 Nx=1                         $ 0.9 mA, near peak fT
xq3_mn t3_p msb_n u3 vss npn13G2 Nx=1                         $ 0.9 mA, near peak fT
xq3_c  t3_p vcc   c3 vss npn13G2 Nx=1                         $ matches the msb branch
xq3_lp c3   ls_p  e3 vss npn13G2 Nx=1                         $ 0.9 mA, near peak fT
xq3_ln u3   ls_n  e3 vss npn13G2 Nx=1                         $ 0.9 mA, near peak fT
xm3    e3   vbn vss vss sg13_hv_nmos w=10u l=0.5u m=9         $ 9 units, 0.9 mA

.ends gray_decoder
