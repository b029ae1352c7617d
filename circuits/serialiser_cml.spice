* ==============================================================================
* serialiser_cml.spice - 8:2 CML mux tree with retiming latches
* ==============================================================================

.subckt serialiser_cml d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n
+ d4_p d4_n d5_p d5_n d6_p d6_n d7_p d7_n c1g25_p c1g25_n c2g5_p c2g5_n
+ ev_p ev_n od_p od_n vbn vbcml vcc vss

* ------------------------------------------------------------------------------
* Series-gated latch, transparent while ck_p is high
* ------------------------------------------------------------------------------
* The clock pair sits one VBE below the data pairs and the hv NMOS tail
* below it. At slow_cold the tail keeps about 0.5 V of VDS, where an npn
* tail with its 0.3 V emitter resistor would saturate.

.subckt latch d_p d_n ck_p ck_n q_p q_n vbn vcc vss units=4 width=0.5u length=0.96u
xr_p   vcc q_p vss rppd w={width} l={length}
xr_n   vcc q_n vss rppd w={width} l={length}
xq_dp  q_n d_p et vss npn13G2 Nx=1
xq_dn  q_p d_n et vss npn13G2 Nx=1
xq_hp  q_n q_p eh vss npn13G2 Nx=1
xq_hn  q_p q_n eh vss npn13G2 Nx=1
xq_cp  et ck_p tail vss npn13G2 Nx=1
xq_cn  eh ck_n tail vss npn13G2 Nx=1
xm_t   tail vbn vss vss sg13_hv_nmos w=10u l=0.5u m={units}
.ends latch

* ------------------------------------------------------------------------------
* Series-gated 2:1 mux, a while s_p is high
* ------------------------------------------------------------------------------

.subckt mux a_p a_n b_p b_n s_p s_n o_p o_n vbn vcc vss units=6 width=0.6u length=0.70u
xr_p   vcc o_p vss rppd w={width} l={length}
xr_n   vcc o_n vss rppd w={width} l={length}
xq_ap  o_n a_p ea vss npn13G2 Nx=1
xq_an  o_p a_n ea vss npn13G2 Nx=1
xq_bp  o_n b_p eb vss npn13G2 Nx=1
xq_bn  o_p b_n eb vss npn13G2 Nx=1
xq_sp  ea s_p tail vss npn13G2 Nx=1
xq_sn  eb s_n tail vss npn13G2 Nx=1
xm_t   tail vbn vss vss sg13_hv_nmos w=10u l=0.5u m={units}
.ends mux

* ------------------------------------------------------------------------------
* Clock level shift
* ------------------------------------------------------------------------------
* Followers move both clocks one VBE down for the lower pairs. The 1.25 GHz
* followers carry 1 mA each because they drive 16 lower bases per side.

xqs1_p  vcc c1g25_p s1_p vss npn13G2 Nx=1                     $ 1 mA, near peak fT
xqs1_n  vcc c1g25_n s1_n vss npn13G2 Nx=1                     $ 1 mA, near peak fT
xms1_p  s1_p vbn vss vss sg13_hv_nmos w=10u l=0.5u m=10       $ 10 units, 1 mA
xms1_n  s1_n vbn vss vss sg13_hv_nmos w=10u l=0.5u m=10       $ 10 units, 1 mA
xws1_p  s1_p vss cparasitic c=40f                             $ clock line past 16 gates
xws1_n  s1_n vss cparasitic c=40f                             $ clock line past 16 gates
xqs2_p  vcc c2g5_p s2_p vss npn13G2 Nx=1                      $ 0.5 mA for 4 lower bases
xqs2_n  vcc c2g5_n s2_n vss npn13G2 Nx=1                      $ 0.5 mA for 4 lower bases
xms2_p  s2_p vbn vss vss sg13_hv_nmos w=10u l=0.5u m=5        $ 5 units, 0.5 mA
xms2_n  s2_n vbn vss vss sg13_hv_nmos w=10u l=0.5u m=5        $ 5 units, 0.5 mA
xws2_p  s2_p vss cparasitic c=20f                             $ clock line past 4 gates
xws2_n  s2_n vss cparasitic c=20f                             $ clock line past 4 gates

* ------------------------------------------------------------------------------
* Rank 1, 1.25 GHz
* ------------------------------------------------------------------------------
* Every input is captured at the rising edge of c1g25 (latches transparent
* while it is low), so the inputs may move anywhere outside a short window
* around that edge. Input k + 4 is held a further half period, so the mux
* sends d[k] while c1g25 is high and d[k + 4] while it is low, and each
* input changes only while deselected. Latches 0.4 mA, 0.23 V into 590 ohm.

* Latch and rank 1 mux loads are about 7% under their first 0.25 V sizes,
* because ff tails with wcs rppd at -40 C put 0.31 to 0.32 V of forward
* base-collector voltage on their pairs.

xla0  d0_p d0_n s1_n s1_p a0_p a0_n vbn vcc vss latch units=4 width=0.5u length=0.87u  $ was 0.96 um, VBC 0.316 V
xla1  d1_p d1_n s1_n s1_p a1_p a1_n vbn vcc vss latch units=4 width=0.5u length=0.87u  $ was 0.96 um, VBC 0.316 V
xla2  d2_p d2_n s1_n s1_p a2_p a2_n vbn vcc vss latch units=4 width=0.5u length=0.87u  $ was 0.96 um, VBC 0.316 V
xla3  d3_p d3_n s1_n s1_p a3_p a3_n vbn vcc vss latch units=4 width=0.5u length=0.87u  $ was 0.96 um, VBC 0.316 V

xlb0  d4_p d4_n s1_n s1_p b0_p b0_n vbn vcc vss latch units=4 width=0.5u length=0.87u  $ was 0.96 um, VBC 0.316 V
xlb1  d5_p d5_n s1_n s1_p b1_p b1_n vbn vcc vss latch units=4 width=0.5u length=0.87u  $ was 0.96 um, VBC 0.316 V
xlb2  d6_p d6_n s1_n s1_p b2_p b2_n vbn vcc vss latch units=4 width=0.5u length=0.87u  $ was 0.96 um, VBC 0.316 V
xlb3  d7_p d7_n s1_n s1_p b3_p b3_n vbn vcc vss latch units=4 width=0.5u length=0.87u  $ was 0.96 um, VBC 0.316 V

xlh0  b0_p b0_n s1_p s1_n h0_p h0_n vbn vcc vss latch units=4 width=0.5u length=0.87u  $ was 0.96 um, VBC 0.316 V
xlh1  b1_p b1_n s1_p s1_n h1_p h1_n vbn vcc vss latch units=4 width=0.5u length=0.87u  $ was 0.96 um, VBC 0.316 V
xlh2  b2_p b2_n s1_p s1_n h2_p h2_n vbn vcc vss latch units=4 width=0.5u length=0.87u  $ was 0.96 um, VBC 0.316 V
xlh3  b3_p b3_n s1_p s1_n h3_p h3_n vbn vcc vss latch units=4 width=0.5u length=0.87u  $ was 0.96 um, VBC 0.316 V

* 0.6 mA, 0.23 V into 385 ohm
xm10  a0_p a0_n h0_p h0_n s1_p s1_n r0_p r0_n vbn vcc vss mux units=6 width=0.6u length=0.62u  $ was 0.70 um, VBC 0.319 V
xm11  a1_p a1_n h1_p h1_n s1_p s1_n r1_p r1_n vbn vcc vss mux units=6 width=0.6u length=0.62u  $ was 0.70 um, VBC 0.319 V
xm12  a2_p a2_n h2_p h2_n s1_p s1_n r2_p r2_n vbn vcc vss mux units=6 width=0.6u length=0.62u  $ was 0.70 um, VBC 0.319 V
xm13  a3_p a3_n h3_p h3_n s1_p s1_n r3_p r3_n vbn vcc vss mux units=6 width=0.6u length=0.62u  $ was 0.70 um, VBC 0.319 V

* ------------------------------------------------------------------------------
* Rank 2, 2.5 GHz
* ------------------------------------------------------------------------------
* The high phase of c2g5 must sit inside the stable part of r0 and r1, so
* c2g5 rises a quarter of its period plus the rank 1 delay after each c1g25
* edge. Output k is sent while c2g5 is high, and output k + 2, held by a
* latch closing at the falling edge, while it is low.

* Loads 0.57 um long, not 0.70 um, because edge overshoot put 0.308 V of
* forward base-collector voltage on the hold pairs at fast, and 0.322 V with
* ff tails and wcs rppd at -40 C.
xl20  r2_p r2_n s2_p s2_n g0_p g0_n vbn vcc vss latch units=8 width=0.8u length=0.57u  $ was 0.65 um, VBC 0.322 V
xl21  r3_p r3_n s2_p s2_n g1_p g1_n vbn vcc vss latch units=8 width=0.8u length=0.57u  $ was 0.65 um, VBC 0.322 V

* 1.5 mA into the decoder inputs, 0.25 V into 167 ohm
xm20  r0_p r0_n g0_p g0_n s2_p s2_n ev_p ev_n vbn vcc vss mux units=15 width=1.5u length=0.70u
xm21  r1_p r1_n g1_p g1_n s2_p s2_n od_p od_n vbn vcc vss mux units=15 width=1.5u length=0.70u

.ends serialiser_cml
