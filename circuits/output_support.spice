* ==============================================================================
* output_support.spice - clock chain, code segments, dummy load, cascode bias
* ==============================================================================
* The schematic part of the output stage, with estimated wire loads.

* ------------------------------------------------------------------------------
* 5 GHz clock buffer
* ------------------------------------------------------------------------------
* The on-side base sits at vcc, so the forward base-collector voltage is the
* swing plus the edges' overshoot of about 0.06 V. The loads give 0.23 V of
* static swing at slow to keep the sum under 0.3 V.

.subckt output_support_clock_buffer d_p d_n q_p q_n vbn vcc vss
xq_p   q_n  d_p  tail vss npn13G2 Nx=1                       $ 1.2 mA, under ikf
xq_n   q_p  d_n  tail vss npn13G2 Nx=1                       $ 1.2 mA, under ikf
xrl_p  vcc  q_p  vss  rppd w=2u l=1.19u                      $ 190 ohm, 0.23 V swing at slow
xrl_n  vcc  q_n  vss  rppd w=2u l=1.19u                      $ 190 ohm, 0.23 V swing at slow
xmt    tail vbn  vss  vss sg13_hv_nmos w=10u l=0.5u m=11     $ 11 units at VDS 1.6 V, 1.2 mA
xw_p   q_p  vss  cparasitic c=10f
xw_n   q_n  vss  cparasitic c=10f
.ends output_support_clock_buffer

* ------------------------------------------------------------------------------
* Steered segment with its companion
* ------------------------------------------------------------------------------
* The segment flows into cell while on is at vbn and into dummy while off
* is. Both nodes are the sources of cascodes, so every segment sees the same
* VDS. The companion adds 0.485 of the segment to dummy while on, because the
* die feeds only 53/103 of a pad current and the whole of a dummy current.
* Segment and companion are built from the same finger, so their ratio is a
* finger count and holds at every corner.

.subckt output_support_segment cell dummy on off vss ns=2 nc=1 w=2.35u
xmc    cell  on   vss  vss sg13_hv_nmos w={w} l=0.5u m={ns}
xmd    dummy off  vss  vss sg13_hv_nmos w={w} l=0.5u m={ns}
xmp    dummy on   vss  vss sg13_hv_nmos w={w} l=0.5u m={nc}
.ends output_support_segment

* ------------------------------------------------------------------------------
* Code switch
* ------------------------------------------------------------------------------
* Passes vbn to on while code is set and to off while it is clear, and
* grounds the other gate. Every node stays within vdd.

.subckt output_support_code code on off vbn vdd vss
xmp_i  inv   code vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
xmn_i  inv   code vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xmn_on on    code vbn  vss  sg13_lv_nmos w=0.3u l=0.13u
xmp_on on    inv  vbn  vdd  sg13_lv_pmos w=0.3u l=0.13u
xmg_on on    inv  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xmn_of off   inv  vbn  vss  sg13_lv_nmos w=0.3u l=0.13u
xmp_of off   code vbn  vdd  sg13_lv_pmos w=0.3u l=0.13u
xmg_of off   code vss  vss  sg13_lv_nmos w=0.3u l=0.13u
.ends output_support_code

* ==============================================================================
* output_support
* ==============================================================================

.subckt output_support c5_p c5_n k2_p k2_n k3_p k3_n tap0 tap1 tap2
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 vbn vcas ms1 ms2 ms3 mt1 mt2 mt3
+ vcc vdd vss

* ------------------------------------------------------------------------------
* 5 GHz chain
* ------------------------------------------------------------------------------
* Two buffers feed the cell followers and one more the latch followers, so
* the latches open just after the cells switch and each cell input changes
* early in its deselected half.

xck1   c5_p  c5_n  k1_p k1_n vbn vcc vss output_support_clock_buffer
xck2   k1_p  k1_n  k2_p k2_n vbn vcc vss output_support_clock_buffer
xck3   k2_p  k2_n  k3_p k3_n vbn vcc vss output_support_clock_buffer

* ------------------------------------------------------------------------------
* Dummy cascode
* ------------------------------------------------------------------------------

xmdc   dt  vcas md  vss sg13_hv_nmos w=10u l=0.5u m=110      $ 6 to 10 mA, sources at the cells' VDS

* ------------------------------------------------------------------------------
* Trim segments, 50 uA per code step
* ------------------------------------------------------------------------------
* Fingers of 2.35 um carry more per micron than the 10 um units, and more so
* when cold, so the trim step grows at slow_cold and fast. The trim range
* absorbs this. Each companion is half its segment, 3% over the 0.485 that
* balances the die current, which moves the die current by about 0.01 mA per
* cell over the whole trim range.

xc1_0  trim1_0 on1_0 off1_0 vbn vdd vss output_support_code
xc1_1  trim1_1 on1_1 off1_1 vbn vdd vss output_support_code
xc1_2  trim1_2 on1_2 off1_2 vbn vdd vss output_support_code
xc1_3  trim1_3 on1_3 off1_3 vbn vdd vss output_support_code
xc1_4  trim1_4 on1_4 off1_4 vbn vdd vss output_support_code
xc2_0  trim2_0 on2_0 off2_0 vbn vdd vss output_support_code
xc2_1  trim2_1 on2_1 off2_1 vbn vdd vss output_support_code
xc2_2  trim2_2 on2_2 off2_2 vbn vdd vss output_support_code
xc2_3  trim2_3 on2_3 off2_3 vbn vdd vss output_support_code
xc2_4  trim2_4 on2_4 off2_4 vbn vdd vss output_support_code
xc3_0  trim3_0 on3_0 off3_0 vbn vdd vss output_support_code
xc3_1  trim3_1 on3_1 off3_1 vbn vdd vss output_support_code
xc3_2  trim3_2 on3_2 off3_2 vbn vdd vss output_support_code
xc3_3  trim3_3 on3_3 off3_3 vbn vdd vss output_support_code
xc3_4  trim3_4 on3_4 off3_4 vbn vdd vss output_support_code

xg1_0  ms1 md on1_0 off1_0 vss output_support_segment
+      ns=2 nc=1 w=2.35u                    $ 50 uA, 25 uA fingers
xg1_1  ms1 md on1_1 off1_1 vss output_support_segment
+      ns=4 nc=2 w=2.35u                    $ 100 uA, 25 uA fingers
xg1_2  ms1 md on1_2 off1_2 vss output_support_segment
+      ns=8 nc=4 w=2.35u                    $ 200 uA, 25 uA fingers
xg1_3  ms1 md on1_3 off1_3 vss output_support_segment
+      ns=16 nc=8 w=2.35u                   $ 400 uA, 25 uA fingers
xg1_4  ms1 md on1_4 off1_4 vss output_support_segment
+      ns=32 nc=16 w=2.35u                  $ 800 uA, 25 uA fingers
xg2_0  ms2 md on2_0 off2_0 vss output_support_segment
+      ns=2 nc=1 w=2.35u                    $ 50 uA, 25 uA fingers
xg2_1  ms2 md on2_1 off2_1 vss output_support_segment
+      ns=4 nc=2 w=2.35u                    $ 100 uA, 25 uA fingers
xg2_2  ms2 md on2_2 off2_2 vss output_support_segment
+      ns=8 nc=4 w=2.35u                    $ 200 uA, 25 uA fingers
xg2_3  ms2 md on2_3 off2_3 vss output_support_segment
+      ns=16 nc=8 w=2.35u                   $ 400 uA, 25 uA fingers
xg2_4  ms2 md on2_4 off2_4 vss output_support_segment
+      ns=32 nc=16 w=2.35u                  $ 800 uA, 25 uA fingers
xg3_0  ms3 md on3_0 off3_0 vss output_support_segment
+      ns=2 nc=1 w=2.35u                    $ 50 uA, 25 uA fingers
xg3_1  ms3 md on3_1 off3_1 vss output_support_segment
+      ns=4 nc=2 w=2.35u                    $ 100 uA, 25 uA fingers
xg3_2  ms3 md on3_2 off3_2 vss output_support_segment
+      ns=8 nc=4 w=2.35u                    $ 200 uA, 25 uA fingers
xg3_3  ms3 md on3_3 off3_3 vss output_support_segment
+      ns=16 nc=8 w=2.35u                   $ 400 uA, 25 uA fingers
xg3_4  ms3 md on3_4 off3_4 vss output_support_segment
+      ns=32 nc=16 w=2.35u                  $ 800 uA, 25 uA fingers

* ------------------------------------------------------------------------------
* Tap segments, 0.25 mA per cell and code step
* ------------------------------------------------------------------------------
* Fingers of 7.64 um track the 10 um main units over the corners within a
* few percent, which holds the de-emphasis at slow. Fingers of 3 um would
* lose 11% against the main units between tt and slow.

xct0   tap0 ton0 toff0 vbn vdd vss output_support_code
xct1   tap1 ton1 toff1 vbn vdd vss output_support_code
xct2   tap2 ton2 toff2 vbn vdd vss output_support_code

xh1_0  mt1 md ton0 toff0 vss output_support_segment
+      ns=4 nc=2 w=7.64u                    $ 0.25 mA, 62.5 uA fingers
xh1_1  mt1 md ton1 toff1 vss output_support_segment
+      ns=8 nc=4 w=7.64u                    $ 0.5 mA, 62.5 uA fingers
xh1_2  mt1 md ton2 toff2 vss output_support_segment
+      ns=16 nc=8 w=7.64u                   $ 1 mA, 62.5 uA fingers
xh2_0  mt2 md ton0 toff0 vss output_support_segment
+      ns=4 nc=2 w=7.64u                    $ 0.25 mA, 62.5 uA fingers
xh2_1  mt2 md ton1 toff1 vss output_support_segment
+      ns=8 nc=4 w=7.64u                    $ 0.5 mA, 62.5 uA fingers
xh2_2  mt2 md ton2 toff2 vss output_support_segment
+      ns=16 nc=8 w=7.64u                   $ 1 mA, 62.5 uA fingers
xh3_0  mt3 md ton0 toff0 vss output_support_segment
+      ns=4 nc=2 w=7.64u                    $ 0.25 mA, 62.5 uA fingers
xh3_1  mt3 md ton1 toff1 vss output_support_segment
+      ns=8 nc=4 w=7.64u                    $ 0.5 mA, 62.5 uA fingers
xh3_2  mt3 md ton2 toff2 vss output_support_segment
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
.nodeset v(vcas)=1.34 v(dt)=0.76 v(dx)=1.29 v(dl)=2.3 v(md)=0.32
.nodeset v(vckdc)=1.6 v(vdh)=2.1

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

.ends output_support
