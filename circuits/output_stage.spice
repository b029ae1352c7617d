* ==============================================================================
* output_stage.spice - retiming, mux-switch cells and termination
* ==============================================================================

* ------------------------------------------------------------------------------
* CML latch
* ------------------------------------------------------------------------------
* Transparent while ck_p is high. The loads hang from top, which the caller
* feeds through a level-shift resistor.

.subckt output_stage_latch d_p d_n ck_p ck_n q_p q_n top vbn vss l=1.17u
xqck_t xt   ck_p tail vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xqck_h xh   ck_n tail vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xqt_p  q_n  d_p  xt   vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xqt_n  q_p  d_n  xt   vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xqh_p  q_n  q_p  xh   vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xqh_n  q_p  q_n  xh   vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xrl_p  top  q_p  vss  rppd w=1u l={l}                        $ 370 ohm at 1.17 um, 0.2 V swing
xrl_n  top  q_n  vss  rppd w=1u l={l}                        $ 370 ohm at 1.17 um, 0.2 V swing
xmt    tail vbn  vss  vss sg13_hv_nmos w=10u l=0.5u m=5      $ 5 units, 0.54 mA at VDS 0.75 V
xw_p   q_p  vss  cparasitic c=5f
xw_n   q_n  vss  cparasitic c=5f
.ends output_stage_latch

* ------------------------------------------------------------------------------
* CML data buffer
* ------------------------------------------------------------------------------

.subckt output_stage_buffer d_p d_n q_p q_n top vbn vss l=1.17u
xq_p   q_n  d_p  tail vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xq_n   q_p  d_n  tail vss npn13G2 Nx=1                       $ 0.54 mA, near peak fT
xrl_p  top  q_p  vss  rppd w=1u l={l}                        $ 370 ohm at 1.17 um, 0.2 V swing
xrl_n  top  q_n  vss  rppd w=1u l={l}                        $ 370 ohm at 1.17 um, 0.2 V swing
xmt    tail vbn  vss  vss sg13_hv_nmos w=10u l=0.5u m=5      $ 5 units, 0.54 mA
xw_p   q_p  vss  cparasitic c=5f
xw_n   q_n  vss  cparasitic c=5f
.ends output_stage_buffer

* ------------------------------------------------------------------------------
* 5 GHz clock buffer
* ------------------------------------------------------------------------------
* The on-side base sits at vcc, so the forward base-collector voltage is the
* swing plus the edges' overshoot of about 0.06 V. The loads give 0.23 V of
* static swing at slow to keep the sum under 0.3 V.

.subckt output_stage_clock_buffer d_p d_n q_p q_n vbn vcc vss
xq_p   q_n  d_p  tail vss npn13G2 Nx=1                       $ 1.2 mA, under ikf
xq_n   q_p  d_n  tail vss npn13G2 Nx=1                       $ 1.2 mA, under ikf
xrl_p  vcc  q_p  vss  rppd w=2u l=1.19u                      $ 190 ohm, 0.23 V swing at slow
xrl_n  vcc  q_n  vss  rppd w=2u l=1.19u                      $ 190 ohm, 0.23 V swing at slow
xmt    tail vbn  vss  vss sg13_hv_nmos w=10u l=0.5u m=11     $ 11 units at VDS 1.6 V, 1.2 mA
xw_p   q_p  vss  cparasitic c=10f
xw_n   q_n  vss  cparasitic c=10f
.ends output_stage_clock_buffer

* ------------------------------------------------------------------------------
* Clock follower pair
* ------------------------------------------------------------------------------
* Drops the clock one VBE so that a clock pair's base sits no more than
* 0.3 V above the emitters of the data pairs over it.

.subckt output_stage_follower d_p d_n q_p q_n vbn vcc vss n=12
xqf_p  vcc  d_p  q_p  vss npn13G2 Nx=1                       $ about 1 mA, under ikf
xqf_n  vcc  d_n  q_n  vss npn13G2 Nx=1                       $ about 1 mA, under ikf
xmf_p  q_p  vbn  vss  vss sg13_hv_nmos w=10u l=0.5u m={n}
xmf_n  q_n  vbn  vss  vss sg13_hv_nmos w=10u l=0.5u m={n}
.ends output_stage_follower

* ------------------------------------------------------------------------------
* Retiming of one thermometer bit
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

.subckt output_stage_slice te_p te_n to_p to_n lc_p lc_n e_p e_n o_p o_n
+ ep_p ep_n op_p op_n vbn vcc vss

* even path
xrs_e1 vcc   top_e1 vss rppd w=2u l=1.17u                    $ 185 ohm, 0.1 V shift
xrs_e2 vcc   top_e2 vss rppd w=2u l=2.61u                    $ 370 ohm, 0.2 V shift
xrs_e3 vcc   top_e3 vss rppd w=2u l=3.28u                    $ 462 ohm, 0.25 V shift
xl_e1  te_p  te_n  lc_p lc_n m_e_p m_e_n top_e1 vbn vss output_stage_latch
xl_e2  m_e_p m_e_n lc_n lc_p s_e_p s_e_n top_e2 vbn vss output_stage_latch
xb_e   s_e_p s_e_n e_p  e_n  top_e3 vbn vss output_stage_buffer l=1.44u     $ 444 ohm

* odd path
xrs_o1 vcc   top_o1 vss rppd w=2u l=1.17u                    $ 185 ohm, 0.1 V shift
xrs_o2 vcc   top_o2 vss rppd w=2u l=2.61u                    $ 370 ohm, 0.2 V shift
xrs_o3 vcc   top_o3 vss rppd w=2u l=3.28u                    $ 462 ohm, 0.25 V shift
xl_o1  to_p  to_n  lc_p lc_n m_o_p m_o_n top_o1 vbn vss output_stage_latch
xl_o2  m_o_p m_o_n lc_n lc_p s_o_p s_o_n top_o2 vbn vss output_stage_latch
xl_o3  s_o_p s_o_n lc_p lc_n o_p   o_n   top_o3 vbn vss output_stage_latch l=1.44u

* post-cursor data
xrs_ep vcc   top_ep vss rppd w=2u l=3.28u                    $ 462 ohm, 0.25 V shift
xrs_op vcc   top_op vss rppd w=2u l=3.28u                    $ 462 ohm, 0.25 V shift
xl_ep  e_p   e_n   lc_p lc_n ep_p  ep_n  top_ep vbn vss output_stage_latch l=1.44u
xl_op  o_p   o_n   lc_n lc_p op_p  op_n  top_op vbn vss output_stage_latch l=1.44u

* wiring to the cells
xw_e_p  e_p  vss cparasitic c=15f
xw_e_n  e_n  vss cparasitic c=15f
xw_o_p  o_p  vss cparasitic c=15f
xw_o_n  o_n  vss cparasitic c=15f
xw_ep_p ep_p vss cparasitic c=15f
xw_ep_n ep_n vss cparasitic c=15f
xw_op_p op_p vss cparasitic c=15f
xw_op_n op_n vss cparasitic c=15f
.ends output_stage_slice

* ------------------------------------------------------------------------------
* Mux-switch
* ------------------------------------------------------------------------------
* The clock pair at the bottom picks the a pair while ck_p is high and the b
* pair while it is low, so the full-rate edge is made here. A high data
* input steers the current into set.

.subckt output_stage_switch a_p a_n b_p b_n ck_p ck_n set unset tail vss
+ nxc=4 nxd=4
xqc_a  xa    ck_p tail vss npn13G2 Nx={nxc}
xqc_b  xb    ck_n tail vss npn13G2 Nx={nxc}
xqa_p  set   a_p  xa   vss npn13G2 Nx={nxd}
xqa_n  unset a_n  xa   vss npn13G2 Nx={nxd}
xqb_p  set   b_p  xb   vss npn13G2 Nx={nxd}
xqb_n  unset b_n  xb   vss npn13G2 Nx={nxd}
.ends output_stage_switch

* ------------------------------------------------------------------------------
* Steered segment with its companion
* ------------------------------------------------------------------------------
* The segment flows into cell while on is at vbn and into dummy while off
* is. Both nodes are the sources of cascodes, so every segment sees the same
* VDS. The companion adds 0.485 of the segment to dummy while on, because the
* die feeds only 53/103 of a pad current and the whole of a dummy current.
* Segment and companion are built from the same finger, so their ratio is a
* finger count and holds at every corner.

.subckt output_stage_segment cell dummy on off vss ns=2 nc=1 w=2.35u
xmc    cell  on   vss  vss sg13_hv_nmos w={w} l=0.5u m={ns}
xmd    dummy off  vss  vss sg13_hv_nmos w={w} l=0.5u m={ns}
xmp    dummy on   vss  vss sg13_hv_nmos w={w} l=0.5u m={nc}
.ends output_stage_segment

* ------------------------------------------------------------------------------
* Code switch
* ------------------------------------------------------------------------------
* Passes vbn to on while code is set and to off while it is clear, and
* grounds the other gate. Every node stays within vdd.

.subckt output_stage_code code on off vbn vdd vss
xmp_i  inv   code vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
xmn_i  inv   code vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xmn_on on    code vbn  vss  sg13_lv_nmos w=0.3u l=0.13u
xmp_on on    inv  vbn  vdd  sg13_lv_pmos w=0.3u l=0.13u
xmg_on on    inv  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xmn_of off   inv  vbn  vss  sg13_lv_nmos w=0.3u l=0.13u
xmp_of off   code vbn  vdd  sg13_lv_pmos w=0.3u l=0.13u
xmg_of off   code vss  vss  sg13_lv_nmos w=0.3u l=0.13u
.ends output_stage_code

* ==============================================================================
* output_stage
* ==============================================================================

.subckt output_stage t1e_p t1e_n t2e_p t2e_n t3e_p t3e_n t1o_p t1o_n t2o_p t2o_n
+ t3o_p t3o_n c5_p c5_n tap0 tap1 tap2 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ vbn vbcml padp padn vcc vdd vss

* Every tail is a thick-oxide source on vbn, so vbcml is left unused and no
* HBT tail sees the rail while the bias is off.

* ------------------------------------------------------------------------------
* 5 GHz chain
* ------------------------------------------------------------------------------
* Two buffers feed the cell followers and one more the latch followers, so
* the latches open just after the cells switch and each cell input changes
* early in its deselected half. Every cell follower and clock line is
* identical.

xck1   c5_p  c5_n  k1_p k1_n vbn vcc vss output_stage_clock_buffer
xck2   k1_p  k1_n  k2_p k2_n vbn vcc vss output_stage_clock_buffer
xck3   k2_p  k2_n  k3_p k3_n vbn vcc vss output_stage_clock_buffer

xfl1   k3_p  k3_n  lc1_p lc1_n vbn vcc vss output_stage_follower n=16   $ seven latches
xfl2   k3_p  k3_n  lc2_p lc2_n vbn vcc vss output_stage_follower n=16   $ seven latches
xfl3   k3_p  k3_n  lc3_p lc3_n vbn vcc vss output_stage_follower n=16   $ seven latches
xwl1_p lc1_p vss cparasitic c=20f
xwl1_n lc1_n vss cparasitic c=20f
xwl2_p lc2_p vss cparasitic c=20f
xwl2_n lc2_n vss cparasitic c=20f
xwl3_p lc3_p vss cparasitic c=20f
xwl3_n lc3_n vss cparasitic c=20f

xfm1   k2_p  k2_n  mc1_p mc1_n vbn vcc vss output_stage_follower n=10   $ one cell
xfm2   k2_p  k2_n  mc2_p mc2_n vbn vcc vss output_stage_follower n=10   $ one cell
xfm3   k2_p  k2_n  mc3_p mc3_n vbn vcc vss output_stage_follower n=10   $ one cell
xft1   k2_p  k2_n  tc1_p tc1_n vbn vcc vss output_stage_follower n=10   $ one cell
xft2   k2_p  k2_n  tc2_p tc2_n vbn vcc vss output_stage_follower n=10   $ one cell
xft3   k2_p  k2_n  tc3_p tc3_n vbn vcc vss output_stage_follower n=10   $ one cell
xwm1_p mc1_p vss cparasitic c=20f
xwm1_n mc1_n vss cparasitic c=20f
xwm2_p mc2_p vss cparasitic c=20f
xwm2_n mc2_n vss cparasitic c=20f
xwm3_p mc3_p vss cparasitic c=20f
xwm3_n mc3_n vss cparasitic c=20f
xwt1_p tc1_p vss cparasitic c=20f
xwt1_n tc1_n vss cparasitic c=20f
xwt2_p tc2_p vss cparasitic c=20f
xwt2_n tc2_n vss cparasitic c=20f
xwt3_p tc3_p vss cparasitic c=20f
xwt3_n tc3_n vss cparasitic c=20f

* ------------------------------------------------------------------------------
* Retiming
* ------------------------------------------------------------------------------

xs1    t1e_p t1e_n t1o_p t1o_n lc1_p lc1_n e1_p e1_n o1_p o1_n ep1_p ep1_n
+      op1_p op1_n vbn vcc vss output_stage_slice
xs2    t2e_p t2e_n t2o_p t2o_n lc2_p lc2_n e2_p e2_n o2_p o2_n ep2_p ep2_n
+      op2_p op2_n vbn vcc vss output_stage_slice
xs3    t3e_p t3e_n t3o_p t3o_n lc3_p lc3_n e3_p e3_n o3_p o3_n ep3_p ep3_n
+      op3_p op3_n vbn vcc vss output_stage_slice

* ------------------------------------------------------------------------------
* Main cells
* ------------------------------------------------------------------------------
* A set bit steers into padn. The clock picks the even symbol while k2_p is
* high and the odd one while it is low.

xm1    e1_p e1_n o1_p o1_n mc1_p mc1_n padn padp tm1 vss output_stage_switch
+      nxc=4 nxd=3                                           $ 5.4 mA at most, 1.8 mA per data unit
xm2    e2_p e2_n o2_p o2_n mc2_p mc2_n padn padp tm2 vss output_stage_switch
+      nxc=4 nxd=3                                           $ 5.4 mA at most, 1.8 mA per data unit
xm3    e3_p e3_n o3_p o3_n mc3_p mc3_n padn padp tm3 vss output_stage_switch
+      nxc=4 nxd=3                                           $ 5.4 mA at most, 1.8 mA per data unit

* ------------------------------------------------------------------------------
* Tap cells
* ------------------------------------------------------------------------------
* Each takes the previous symbol with the opposite sign, the odd one of the
* pair before while the main cells send even and the even one while they
* send odd.

xt1    op1_p op1_n ep1_p ep1_n tc1_p tc1_n padp padn tt1 vss output_stage_switch
+      nxc=2 nxd=2                                           $ 1.75 mA at most
xt2    op2_p op2_n ep2_p ep2_n tc2_p tc2_n padp padn tt2 vss output_stage_switch
+      nxc=2 nxd=2                                           $ 1.75 mA at most
xt3    op3_p op3_n ep3_p ep3_n tc3_p tc3_n padp padn tt3 vss output_stage_switch
+      nxc=2 nxd=2                                           $ 1.75 mA at most

xwtm1  tm1 vss cparasitic c=10f
xwtm2  tm2 vss cparasitic c=10f
xwtm3  tm3 vss cparasitic c=10f
xwtt1  tt1 vss cparasitic c=10f
xwtt2  tt2 vss cparasitic c=10f
xwtt3  tt3 vss cparasitic c=10f

* ------------------------------------------------------------------------------
* Main and tap sources
* ------------------------------------------------------------------------------
* The sources sit at 0.38 V of VDS at tt, 0.32 V at slow and 0.31 V at
* slow_cold, at least 0.05 V above their saturation voltage. A unit then
* carries about 80 uA at tt against the 100 uA of the bias block's
* lifted-drain unit. The trim and tap segments join below the cascodes, so
* the switching nodes see only the cascodes' drains.

xms1   ms1 vbn  vss vss sg13_hv_nmos w=10.08u l=0.5u m=57    $ 4.6 mA at tt, 5.0 mA at trim code 8
xmc1   tm1 vcas ms1 vss sg13_hv_nmos w=10u l=0.5u m=50       $ 10 uA/um at 5 mA
xms2   ms2 vbn  vss vss sg13_hv_nmos w=10.08u l=0.5u m=57    $ 4.6 mA at tt, 5.0 mA at trim code 8
xmc2   tm2 vcas ms2 vss sg13_hv_nmos w=10u l=0.5u m=50       $ 10 uA/um at 5 mA
xms3   ms3 vbn  vss vss sg13_hv_nmos w=10.08u l=0.5u m=57    $ 4.6 mA at tt, 5.0 mA at trim code 8
xmc3   tm3 vcas ms3 vss sg13_hv_nmos w=10u l=0.5u m=50       $ 10 uA/um at 5 mA
xmt1   tt1 vcas mt1 vss sg13_hv_nmos w=10u l=0.5u m=17       $ 10 uA/um at 1.75 mA
xmt2   tt2 vcas mt2 vss sg13_hv_nmos w=10u l=0.5u m=17       $ 10 uA/um at 1.75 mA
xmt3   tt3 vcas mt3 vss sg13_hv_nmos w=10u l=0.5u m=17       $ 10 uA/um at 1.75 mA
xmdc   dt  vcas md  vss sg13_hv_nmos w=10u l=0.5u m=110      $ 6 to 10 mA, sources at the cells' VDS

* ------------------------------------------------------------------------------
* Trim segments, 50 uA per code step
* ------------------------------------------------------------------------------
* Fingers of 2.35 um carry more per micron than the 10 um units, and more so
* when cold, so the trim step grows at slow_cold and fast. The trim range
* absorbs this. Each companion is half its segment, 3% over the 0.485 that
* balances the die current, which moves the die current by about 0.01 mA per
* cell over the whole trim range.

xc1_0  trim1_0 on1_0 off1_0 vbn vdd vss output_stage_code
xc1_1  trim1_1 on1_1 off1_1 vbn vdd vss output_stage_code
xc1_2  trim1_2 on1_2 off1_2 vbn vdd vss output_stage_code
xc1_3  trim1_3 on1_3 off1_3 vbn vdd vss output_stage_code
xc1_4  trim1_4 on1_4 off1_4 vbn vdd vss output_stage_code
xc2_0  trim2_0 on2_0 off2_0 vbn vdd vss output_stage_code
xc2_1  trim2_1 on2_1 off2_1 vbn vdd vss output_stage_code
xc2_2  trim2_2 on2_2 off2_2 vbn vdd vss output_stage_code
xc2_3  trim2_3 on2_3 off2_3 vbn vdd vss output_stage_code
xc2_4  trim2_4 on2_4 off2_4 vbn vdd vss output_stage_code
xc3_0  trim3_0 on3_0 off3_0 vbn vdd vss output_stage_code
xc3_1  trim3_1 on3_1 off3_1 vbn vdd vss output_stage_code
xc3_2  trim3_2 on3_2 off3_2 vbn vdd vss output_stage_code
xc3_3  trim3_3 on3_3 off3_3 vbn vdd vss output_stage_code
xc3_4  trim3_4 on3_4 off3_4 vbn vdd vss output_stage_code

xg1_0  ms1 md on1_0 off1_0 vss output_stage_segment
+      ns=2 nc=1 w=2.35u                    $ 50 uA, 25 uA fingers
xg1_1  ms1 md on1_1 off1_1 vss output_stage_segment
+      ns=4 nc=2 w=2.35u                    $ 100 uA, 25 uA fingers
xg1_2  ms1 md on1_2 off1_2 vss output_stage_segment
+      ns=8 nc=4 w=2.35u                    $ 200 uA, 25 uA fingers
xg1_3  ms1 md on1_3 off1_3 vss output_stage_segment
+      ns=16 nc=8 w=2.35u                   $ 400 uA, 25 uA fingers
xg1_4  ms1 md on1_4 off1_4 vss output_stage_segment
+      ns=32 nc=16 w=2.35u                  $ 800 uA, 25 uA fingers
xg2_0  ms2 md on2_0 off2_0 vss output_stage_segment
+      ns=2 nc=1 w=2.35u                    $ 50 uA, 25 uA fingers
xg2_1  ms2 md on2_1 off2_1 vss output_stage_segment
+      ns=4 nc=2 w=2.35u                    $ 100 uA, 25 uA fingers
xg2_2  ms2 md on2_2 off2_2 vss output_stage_segment
+      ns=8 nc=4 w=2.35u                    $ 200 uA, 25 uA fingers
xg2_3  ms2 md on2_3 off2_3 vss output_stage_segment
+      ns=16 nc=8 w=2.35u                   $ 400 uA, 25 uA fingers
xg2_4  ms2 md on2_4 off2_4 vss output_stage_segment
+      ns=32 nc=16 w=2.35u                  $ 800 uA, 25 uA fingers
xg3_0  ms3 md on3_0 off3_0 vss output_stage_segment
+      ns=2 nc=1 w=2.35u                    $ 50 uA, 25 uA fingers
xg3_1  ms3 md on3_1 off3_1 vss output_stage_segment
+      ns=4 nc=2 w=2.35u                    $ 100 uA, 25 uA fingers
xg3_2  ms3 md on3_2 off3_2 vss output_stage_segment
+      ns=8 nc=4 w=2.35u                    $ 200 uA, 25 uA fingers
xg3_3  ms3 md on3_3 off3_3 vss output_stage_segment
+      ns=16 nc=8 w=2.35u                   $ 400 uA, 25 uA fingers
xg3_4  ms3 md on3_4 off3_4 vss output_stage_segment
+      ns=32 nc=16 w=2.35u                  $ 800 uA, 25 uA fingers

* ------------------------------------------------------------------------------
* Tap segments, 0.25 mA per cell and code step
* ------------------------------------------------------------------------------
* Fingers of 7.64 um track the 10 um main units over the corners within a
* few percent, which holds the de-emphasis at slow. Fingers of 3 um would
* lose 11% against the main units between tt and slow.

xct0   tap0 ton0 toff0 vbn vdd vss output_stage_code
xct1   tap1 ton1 toff1 vbn vdd vss output_stage_code
xct2   tap2 ton2 toff2 vbn vdd vss output_stage_code

xh1_0  mt1 md ton0 toff0 vss output_stage_segment
+      ns=4 nc=2 w=7.64u                    $ 0.25 mA, 62.5 uA fingers
xh1_1  mt1 md ton1 toff1 vss output_stage_segment
+      ns=8 nc=4 w=7.64u                    $ 0.5 mA, 62.5 uA fingers
xh1_2  mt1 md ton2 toff2 vss output_stage_segment
+      ns=16 nc=8 w=7.64u                   $ 1 mA, 62.5 uA fingers
xh2_0  mt2 md ton0 toff0 vss output_stage_segment
+      ns=4 nc=2 w=7.64u                    $ 0.25 mA, 62.5 uA fingers
xh2_1  mt2 md ton1 toff1 vss output_stage_segment
+      ns=8 nc=4 w=7.64u                    $ 0.5 mA, 62.5 uA fingers
xh2_2  mt2 md ton2 toff2 vss output_stage_segment
+      ns=16 nc=8 w=7.64u                   $ 1 mA, 62.5 uA fingers
xh3_0  mt3 md ton0 toff0 vss output_stage_segment
+      ns=4 nc=2 w=7.64u                    $ 0.25 mA, 62.5 uA fingers
xh3_1  mt3 md ton1 toff1 vss output_stage_segment
+      ns=8 nc=4 w=7.64u                    $ 0.5 mA, 62.5 uA fingers
xh3_2  mt3 md ton2 toff2 vss output_stage_segment
+      ns=16 nc=8 w=7.64u                   $ 1 mA, 62.5 uA fingers

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* A 43 uA replica at the cascodes' density stands on 10 kohm, so every
* source below a cascode sees VDS above its saturation voltage at slow and
* slow_cold. Both resistors are rppd, so the drop follows vcc and not the
* resistor corner. At slow_cold the main cascodes leave saturation (0.17 V
* of VDS) because the clock stack holds the tail near 0.47 V.

xrvc   vcc  vcas vss rppd w=0.5u l=48.4u                     $ 25 kohm, 43 uA
xmvc   vcas vcas vcs vss sg13_hv_nmos w=5u l=0.5u            $ 10 uA/um
xrvs   vcs  vss  vss rppd w=0.5u l=19u                       $ 10 kohm, 0.43 V at tt

* Start values for the operating point, which fails to converge from zero
* at tt once the segments steer current. They are guesses, not constraints.
.nodeset v(vcas)=1.34 v(tm1)=0.72 v(tm2)=0.72 v(tm3)=0.72 v(tt1)=0.72
.nodeset v(tt2)=0.72 v(tt3)=0.72 v(dt)=0.76 v(dx)=1.29 v(dl)=2.3
.nodeset v(ms1)=0.34 v(ms2)=0.34 v(ms3)=0.34 v(md)=0.32 v(vckdc)=1.6
.nodeset v(vdh)=2.1

* ------------------------------------------------------------------------------
* Dummy load
* ------------------------------------------------------------------------------
* Unused segments and companions land on a copy of a cell's stack, a clock
* and a data transistor over 25 ohm, so the cascodes and transistors see
* the cells' voltages and no HBT takes the whole rail.

xqd1   dx   vckdc dt vss npn13G2 Nx=4 m=2                    $ up to 10 mA, 1.25 mA per unit
xqd2   dl   vdh   dx vss npn13G2 Nx=4 m=2                    $ up to 10 mA, 1.25 mA per unit
xrd    vcc  dl   vss rppd w=12u l=0.895u                     $ 25 ohm like a pad, 1 mA/um at most
xqdf   vcc  vcc  vckdc vss npn13G2 Nx=1                      $ clock high level
xmdf   vckdc vbn vss vss sg13_hv_nmos w=10u l=0.5u m=5
xrdh   vcc  vdh  vss rppd w=0.5u l=2.48u                     $ 1.43 kohm, data high 0.15 V under vcc
xmdh   vdh  vbn  vss vss sg13_hv_nmos w=10u l=0.5u

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------

xrt_p  vcc  padp vss rppd w=12u l=2.06u                      $ 50 ohm, 10 mA at most
xrt_n  vcc  padn vss rppd w=12u l=2.06u                      $ 50 ohm, 10 mA at most
xwp    padp vss  cparasitic c=40f
xwn    padn vss  cparasitic c=40f

.ends output_stage
