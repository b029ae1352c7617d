* ==============================================================================
* output_core.spice - drawn retiming, mux-switch cells and termination
* ==============================================================================
* The drawn part of the output stage. Its wiring comes from the layout's
* extraction, so no device here carries an estimated wire load.

* ------------------------------------------------------------------------------
* CML latch
* ------------------------------------------------------------------------------
* Transparent while ck_p is high. The loads hang from top, which the caller
* feeds through a level-shift resistor.

.subckt output_core_latch d_p d_n ck_p ck_n q_p q_n top vbn vss l=1.17u
xqck_t xt   ck_p tail vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xqck_h xh   ck_n tail vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xqt_p  q_n  d_p  xt   vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xqt_n  q_p  d_n  xt   vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xqh_p  q_n  q_p  xh   vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xqh_n  q_p  q_n  xh   vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xrl_p  top  q_p  vss  rppd w=1u l={l}                        $ 370 ohm at 1.17 um, 0.2 V swing
xrl_n  top  q_n  vss  rppd w=1u l={l}                        $ 370 ohm at 1.17 um, 0.2 V swing
xmt    tail vbn  vss  vss sg13_hv_nmos w=10u l=0.5u m=5      $ 5 units, 0.54 mA at VDS 0.75 V
.ends output_core_latch

* ------------------------------------------------------------------------------
* CML data buffer
* ------------------------------------------------------------------------------

.subckt output_core_buffer d_p d_n q_p q_n top vbn vss l=1.17u
xq_p   q_n  d_p  tail vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xq_n   q_p  d_n  tail vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xrl_p  top  q_p  vss  rppd w=1u l={l}                        $ 370 ohm at 1.17 um, 0.2 V swing
xrl_n  top  q_n  vss  rppd w=1u l={l}                        $ 370 ohm at 1.17 um, 0.2 V swing
xmt    tail vbn  vss  vss sg13_hv_nmos w=10u l=0.5u m=5      $ 5 units, 0.54 mA
.ends output_core_buffer

* ------------------------------------------------------------------------------
* Clock follower pair
* ------------------------------------------------------------------------------
* Drops the clock one VBE so that a clock pair's base sits no more than
* 0.3 V above the emitters of the data pairs over it.

.subckt output_core_follower d_p d_n q_p q_n vbn vcc vss n=12
xqf_p  vcc  d_p  q_p  vss npn13G2 Nx=1                       $ about 1 mA, under ikf
xqf_n  vcc  d_n  q_n  vss npn13G2 Nx=1                       $ about 1 mA, under ikf
xmf_p  q_p  vbn  vss  vss sg13_hv_nmos w=10u l=0.5u m={n}
xmf_n  q_n  vbn  vss  vss sg13_hv_nmos w=10u l=0.5u m={n}
.ends output_core_follower

* ------------------------------------------------------------------------------
* Mux-switch
* ------------------------------------------------------------------------------
* The clock pair at the bottom picks the a pair while ck_p is high and the b
* pair while it is low, so the full-rate edge is made here. A high data
* input steers the current into set.

.subckt output_core_switch a_p a_n b_p b_n ck_p ck_n set unset tail vss
+ nxc=4 nxd=4
xqc_a  xa    ck_p tail vss npn13G2 Nx={nxc}
xqc_b  xb    ck_n tail vss npn13G2 Nx={nxc}
xqa_p  set   a_p  xa   vss npn13G2 Nx={nxd}
xqa_n  unset a_n  xa   vss npn13G2 Nx={nxd}
xqb_p  set   b_p  xb   vss npn13G2 Nx={nxd}
xqb_n  unset b_n  xb   vss npn13G2 Nx={nxd}
.ends output_core_switch

* ==============================================================================
* output_core
* ==============================================================================

.subckt output_core t1e_p t1e_n t2e_p t2e_n t3e_p t3e_n t1o_p t1o_n t2o_p t2o_n
+ t3o_p t3o_n k2_p k2_n k3_p k3_n vbn vcas ms1 ms2 ms3 mt1 mt2 mt3 padp padn
+ vcc vss

* ------------------------------------------------------------------------------
* Clock followers
* ------------------------------------------------------------------------------
* k2 feeds one follower per cell and k3 one per slice, so the latches open
* just after the cells switch. Every cell follower and its line to the clock
* pair are drawn alike.

xfl1   k3_p k3_n lc1_p lc1_n vbn vcc vss output_core_follower n=16   $ seven latches
xfl2   k3_p k3_n lc2_p lc2_n vbn vcc vss output_core_follower n=16   $ seven latches
xfl3   k3_p k3_n lc3_p lc3_n vbn vcc vss output_core_follower n=16   $ seven latches
xfm1   k2_p k2_n mc1_p mc1_n vbn vcc vss output_core_follower n=10   $ one cell
xfm2   k2_p k2_n mc2_p mc2_n vbn vcc vss output_core_follower n=10   $ one cell
xfm3   k2_p k2_n mc3_p mc3_n vbn vcc vss output_core_follower n=10   $ one cell
xft1   k2_p k2_n tc1_p tc1_n vbn vcc vss output_core_follower n=10   $ one cell
xft2   k2_p k2_n tc2_p tc2_n vbn vcc vss output_core_follower n=10   $ one cell
xft3   k2_p k2_n tc3_p tc3_n vbn vcc vss output_core_follower n=10   $ one cell

* A tap cell's clock pair has half the units of a main cell's, so its
* follower would run about 2.6 ps early at slow. Each tap follower carries a
* MIM load that brings its cell's switching onto the main cells'.
xcl1_p tc1_p vss cap_cmim w=4.6u l=4.6u                      $ 32 fF, skew under 0.5 ps
xcl1_n tc1_n vss cap_cmim w=4.6u l=4.6u                      $ 32 fF, skew under 0.5 ps
xcl2_p tc2_p vss cap_cmim w=4.6u l=4.6u                      $ 32 fF, skew under 0.5 ps
xcl2_n tc2_n vss cap_cmim w=4.6u l=4.6u                      $ 32 fF, skew under 0.5 ps
xcl3_p tc3_p vss cap_cmim w=4.6u l=4.6u                      $ 32 fF, skew under 0.5 ps
xcl3_n tc3_n vss cap_cmim w=4.6u l=4.6u                      $ 32 fF, skew under 0.5 ps

* ------------------------------------------------------------------------------
* Retiming
* ------------------------------------------------------------------------------
* Both inputs are captured on the falling edge of lc. The even path ends on
* a slave open while lc is low and the odd path on one more latch open while
* lc is high, so each changes while its mux side is deselected. The loads of
* the first two stages on each path hang 0.1 and 0.2 V below vcc. The stages
* that drive the mux-switches swing 0.24 V from 0.25 V below vcc, so their low
* level stays where a 0.2 V swing from 0.3 V put it and no forward
* base-collector voltage exceeds 0.3 V. The post-cursor latches add half a
* period at the last level.
*
* Every figure above is at the 0.54 mA design tail. The bias block gives
* these tails about 0.45 mA, where the larger loads still swing 0.2 V. With
* 0.16 V the off data transistor of a main cell kept 3.5% of the current at
* 105 C and turned the pad voltage coupled into its base loads into pad
* current, about 15 fF per cell and pad at 5 GHz.

* slice 1
xrs1_e1   vcc     h1_e1   vss rppd w=2u l=1.17u      $ 185 ohm, 0.1 V shift
xrs1_e2   vcc     h1_e2   vss rppd w=2u l=2.61u      $ 370 ohm, 0.2 V shift
xrs1_e3   vcc     h1_e3   vss rppd w=2u l=3.28u      $ 462 ohm, 0.25 V shift
xrs1_o1   vcc     h1_o1   vss rppd w=2u l=1.17u      $ 185 ohm, 0.1 V shift
xrs1_o2   vcc     h1_o2   vss rppd w=2u l=2.61u      $ 370 ohm, 0.2 V shift
xrs1_o3   vcc     h1_o3   vss rppd w=2u l=3.28u      $ 462 ohm, 0.25 V shift
xrs1_ep   vcc     h1_ep   vss rppd w=2u l=3.28u      $ 462 ohm, 0.25 V shift
xrs1_op   vcc     h1_op   vss rppd w=2u l=3.28u      $ 462 ohm, 0.25 V shift
xl1_e1    t1e_p t1e_n lc1_p lc1_n m_e1_p m_e1_n h1_e1 vbn vss output_core_latch
xl1_e2    m_e1_p m_e1_n lc1_n lc1_p s_e1_p s_e1_n h1_e2 vbn vss output_core_latch
xb1_e     s_e1_p s_e1_n e1_p e1_n h1_e3 vbn vss output_core_buffer l=1.44u
xl1_o1    t1o_p t1o_n lc1_p lc1_n m_o1_p m_o1_n h1_o1 vbn vss output_core_latch
xl1_o2    m_o1_p m_o1_n lc1_n lc1_p s_o1_p s_o1_n h1_o2 vbn vss output_core_latch
xl1_o3    s_o1_p s_o1_n lc1_p lc1_n o1_p o1_n h1_o3 vbn vss output_core_latch l=1.44u
xl1_ep    e1_p e1_n lc1_p lc1_n ep1_p ep1_n h1_ep vbn vss output_core_latch l=1.44u
xl1_op    o1_p o1_n lc1_n lc1_p op1_p op1_n h1_op vbn vss output_core_latch l=1.44u

* slice 2
xrs2_e1   vcc     h2_e1   vss rppd w=2u l=1.17u      $ 185 ohm, 0.1 V shift
xrs2_e2   vcc     h2_e2   vss rppd w=2u l=2.61u      $ 370 ohm, 0.2 V shift
xrs2_e3   vcc     h2_e3   vss rppd w=2u l=3.28u      $ 462 ohm, 0.25 V shift
xrs2_o1   vcc     h2_o1   vss rppd w=2u l=1.17u      $ 185 ohm, 0.1 V shift
xrs2_o2   vcc     h2_o2   vss rppd w=2u l=2.61u      $ 370 ohm, 0.2 V shift
xrs2_o3   vcc     h2_o3   vss rppd w=2u l=3.28u      $ 462 ohm, 0.25 V shift
xrs2_ep   vcc     h2_ep   vss rppd w=2u l=3.28u      $ 462 ohm, 0.25 V shift
xrs2_op   vcc     h2_op   vss rppd w=2u l=3.28u      $ 462 ohm, 0.25 V shift
xl2_e1    t2e_p t2e_n lc2_p lc2_n m_e2_p m_e2_n h2_e1 vbn vss output_core_latch
xl2_e2    m_e2_p m_e2_n lc2_n lc2_p s_e2_p s_e2_n h2_e2 vbn vss output_core_latch
xb2_e     s_e2_p s_e2_n e2_p e2_n h2_e3 vbn vss output_core_buffer l=1.44u
xl2_o1    t2o_p t2o_n lc2_p lc2_n m_o2_p m_o2_n h2_o1 vbn vss output_core_latch
xl2_o2    m_o2_p m_o2_n lc2_n lc2_p s_o2_p s_o2_n h2_o2 vbn vss output_core_latch
xl2_o3    s_o2_p s_o2_n lc2_p lc2_n o2_p o2_n h2_o3 vbn vss output_core_latch l=1.44u
xl2_ep    e2_p e2_n lc2_p lc2_n ep2_p ep2_n h2_ep vbn vss output_core_latch l=1.44u
xl2_op    o2_p o2_n lc2_n lc2_p op2_p op2_n h2_op vbn vss output_core_latch l=1.44u

* slice 3
xrs3_e1   vcc     h3_e1   vss rppd w=2u l=1.17u      $ 185 ohm, 0.1 V shift
xrs3_e2   vcc     h3_e2   vss rppd w=2u l=2.61u      $ 370 ohm, 0.2 V shift
xrs3_e3   vcc     h3_e3   vss rppd w=2u l=3.28u      $ 462 ohm, 0.25 V shift
xrs3_o1   vcc     h3_o1   vss rppd w=2u l=1.17u      $ 185 ohm, 0.1 V shift
xrs3_o2   vcc     h3_o2   vss rppd w=2u l=2.61u      $ 370 ohm, 0.2 V shift
xrs3_o3   vcc     h3_o3   vss rppd w=2u l=3.28u      $ 462 ohm, 0.25 V shift
xrs3_ep   vcc     h3_ep   vss rppd w=2u l=3.28u      $ 462 ohm, 0.25 V shift
xrs3_op   vcc     h3_op   vss rppd w=2u l=3.28u      $ 462 ohm, 0.25 V shift
xl3_e1    t3e_p t3e_n lc3_p lc3_n m_e3_p m_e3_n h3_e1 vbn vss output_core_latch
xl3_e2    m_e3_p m_e3_n lc3_n lc3_p s_e3_p s_e3_n h3_e2 vbn vss output_core_latch
xb3_e     s_e3_p s_e3_n e3_p e3_n h3_e3 vbn vss output_core_buffer l=1.44u
xl3_o1    t3o_p t3o_n lc3_p lc3_n m_o3_p m_o3_n h3_o1 vbn vss output_core_latch
xl3_o2    m_o3_p m_o3_n lc3_n lc3_p s_o3_p s_o3_n h3_o2 vbn vss output_core_latch
xl3_o3    s_o3_p s_o3_n lc3_p lc3_n o3_p o3_n h3_o3 vbn vss output_core_latch l=1.44u
xl3_ep    e3_p e3_n lc3_p lc3_n ep3_p ep3_n h3_ep vbn vss output_core_latch l=1.44u
xl3_op    o3_p o3_n lc3_n lc3_p op3_p op3_n h3_op vbn vss output_core_latch l=1.44u
* ------------------------------------------------------------------------------
* Main cells
* ------------------------------------------------------------------------------
* A set bit steers into padn. The clock picks the even symbol while k2_p is
* high and the odd one while it is low.

xm1    e1_p e1_n o1_p o1_n mc1_p mc1_n padn padp tm1 vss output_core_switch
+      nxc=4 nxd=3                                           $ 5.4 mA at most, 1.8 mA per data unit
xm2    e2_p e2_n o2_p o2_n mc2_p mc2_n padn padp tm2 vss output_core_switch
+      nxc=4 nxd=3                                           $ 5.4 mA at most, 1.8 mA per data unit
xm3    e3_p e3_n o3_p o3_n mc3_p mc3_n padn padp tm3 vss output_core_switch
+      nxc=4 nxd=3                                           $ 5.4 mA at most, 1.8 mA per data unit

* ------------------------------------------------------------------------------
* Tap cells
* ------------------------------------------------------------------------------
* Each takes the previous symbol with the opposite sign, the odd one of the
* pair before while the main cells send even and the even one while they
* send odd.
*
* The data transistors are one unit each, as densely run as a main cell's,
* because their collectors sit on the pads and the load they add there grows
* with the tap current.

xt1    op1_p op1_n ep1_p ep1_n tc1_p tc1_n padp padn tt1 vss output_core_switch
+      nxc=2 nxd=1                                           $ 1.75 mA at most, one data unit
xt2    op2_p op2_n ep2_p ep2_n tc2_p tc2_n padp padn tt2 vss output_core_switch
+      nxc=2 nxd=1                                           $ 1.75 mA at most, one data unit
xt3    op3_p op3_n ep3_p ep3_n tc3_p tc3_n padp padn tt3 vss output_core_switch
+      nxc=2 nxd=1                                           $ 1.75 mA at most, one data unit

* ------------------------------------------------------------------------------
* Main and tap sources
* ------------------------------------------------------------------------------
* The sources sit at 0.38 V of VDS at tt, 0.32 V at slow and 0.31 V at
* slow_cold, at least 0.05 V above their saturation voltage. A unit then
* carries about 80 uA at tt against the 100 uA of the bias block's
* lifted-drain unit. The trim and tap segments join below the cascodes at
* ms and mt, so the switching nodes see only the cascodes' drains.

xms1   ms1 vbn  vss vss sg13_hv_nmos w=10.08u l=0.5u m=57    $ 4.6 mA at tt, 5.0 mA at trim code 8
xmc1   tm1 vcas ms1 vss sg13_hv_nmos w=10u l=0.5u m=50       $ 10 uA/um at 5 mA
xms2   ms2 vbn  vss vss sg13_hv_nmos w=10.08u l=0.5u m=57    $ 4.6 mA at tt, 5.0 mA at trim code 8
xmc2   tm2 vcas ms2 vss sg13_hv_nmos w=10u l=0.5u m=50       $ 10 uA/um at 5 mA
xms3   ms3 vbn  vss vss sg13_hv_nmos w=10.08u l=0.5u m=57    $ 4.6 mA at tt, 5.0 mA at trim code 8
xmc3   tm3 vcas ms3 vss sg13_hv_nmos w=10u l=0.5u m=50       $ 10 uA/um at 5 mA
xmt1   tt1 vcas mt1 vss sg13_hv_nmos w=10u l=0.5u m=17       $ 10 uA/um at 1.75 mA
xmt2   tt2 vcas mt2 vss sg13_hv_nmos w=10u l=0.5u m=17       $ 10 uA/um at 1.75 mA
xmt3   tt3 vcas mt3 vss sg13_hv_nmos w=10u l=0.5u m=17       $ 10 uA/um at 1.75 mA

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------

xrt_p  vcc  padp vss rppd w=12u l=2.06u                      $ 50 ohm, 10 mA at most
xrt_n  vcc  padn vss rppd w=12u l=2.06u                      $ 50 ohm, 10 mA at most

.ends output_core
