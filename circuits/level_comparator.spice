* ==============================================================================
* level_comparator.spice - chopped pad level comparator with ladder
* ==============================================================================

* ------------------------------------------------------------------------------
* Four separate npn13G2
* ------------------------------------------------------------------------------
* The kit draws one area error per instance whatever its Nx, so matched
* devices are built from separate Nx=1 instances, never from m or Nx.

.subckt level_comparator_quad c b e vss
xq1    c    b    e    vss npn13G2 Nx=1
xq2    c    b    e    vss npn13G2 Nx=1
xq3    c    b    e    vss npn13G2 Nx=1
xq4    c    b    e    vss npn13G2 Nx=1
.ends level_comparator_quad

* Thirty-two instances, 0.92 mV of offset sigma for the four transistors
* of one polarity.
.subckt level_comparator_input c b e vss
xu1    c    b    e    vss level_comparator_quad
xu2    c    b    e    vss level_comparator_quad
xu3    c    b    e    vss level_comparator_quad
xu4    c    b    e    vss level_comparator_quad
xu5    c    b    e    vss level_comparator_quad
xu6    c    b    e    vss level_comparator_quad
xu7    c    b    e    vss level_comparator_quad
xu8    c    b    e    vss level_comparator_quad
.ends level_comparator_input

* ------------------------------------------------------------------------------
* Bias gate
* ------------------------------------------------------------------------------
* Passes vbn to out while code is set and grounds out while it is clear.
* Every node stays within vdd.

.subckt level_comparator_gate code out vbn vdd vss w=0.3u
xmp_i  inv  code vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
xmn_i  inv  code vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xmn    out  code vbn  vss  sg13_lv_nmos w={w} l=0.13u
xmp    out  inv  vbn  vdd  sg13_lv_pmos w={w} l=0.13u
xmg    out  inv  vss  vss  sg13_lv_nmos w={w} l=0.13u
.ends level_comparator_gate

* ------------------------------------------------------------------------------
* Tap select line
* ------------------------------------------------------------------------------
* Pulled to vcc by a weak hv PMOS and to vss while sel is set, so the tap
* switches see 0 V or vcc on their gates without a latch. Only the selected
* line draws current, about 2 uA.

.subckt level_comparator_line sel line vcc vss
xmup   line vss  vcc  vcc  sg13_hv_pmos w=0.5u l=8u           $ about 2 uA
xmdn   line sel  vss  vss  sg13_hv_nmos w=1u l=0.5u           $ outweighs the pull-up at vdd
.ends level_comparator_line

* ==============================================================================
* level_comparator
* ==============================================================================

.subckt level_comparator padp padn ref_sel0 ref_sel1 chop scale0 scale1 scale2
+ scale3 scale4 enable decision vbn vcc vdd vss

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* vbne is vbn while enable is set and vss otherwise, so every tail, the
* ladder and the scale DAC stop together. Chop passes vbne to the tails of
* the cross-wired pairs (vtc) and grounds those of the straight pairs (vtn).

xgen   enable vbne vbn  vdd vss level_comparator_gate w=2u
xgchp  chop   vtc  vbne vdd vss level_comparator_gate w=2u  $ 0.5 pF of tail gates
xmcp_p chop_n chop vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
xmcp_n chop_n chop vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xgchn  chop_n vtn  vbne vdd vss level_comparator_gate w=2u  $ 0.5 pF of tail gates

xgs0   scale0 vs0  lnd  vdd vss level_comparator_gate
xgs1   scale1 vs1  lnd  vdd vss level_comparator_gate
xgs2   scale2 vs2  lnd  vdd vss level_comparator_gate
xgs3   scale3 vs3  lnd  vdd vss level_comparator_gate
xgs4   scale4 vs4  lnd  vdd vss level_comparator_gate

* reference select decode, one NOR2 per line
xmr0_p r0_n  ref_sel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr0_n r0_n  ref_sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmr1_p r1_n  ref_sel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr1_n r1_n  ref_sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u

xmp3a  s3a   r1_n  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u      $ +3, ref_sel 11
xmp3b  sp3   r0_n  s3a  vdd  sg13_lv_pmos w=0.6u l=0.13u
xmn3a  sp3   r1_n  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xmn3b  sp3   r0_n  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xmp1a  s1a   r1_n  vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u      $ +1, ref_sel 10
xmp1b  sp1   ref_sel0 s1a vdd sg13_lv_pmos w=0.6u l=0.13u
xmn1a  sp1   r1_n  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xmn1b  sp1   ref_sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmm1a  m1a   ref_sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ -1, ref_sel 01
xmm1b  sm1   r0_n  m1a  vdd  sg13_lv_pmos w=0.6u l=0.13u
xmm1c  sm1   ref_sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmm1d  sm1   r0_n  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
xmm3a  m3a   ref_sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u     $ -3, ref_sel 00
xmm3b  sm3   ref_sel0 m3a vdd sg13_lv_pmos w=0.6u l=0.13u
xmm3c  sm3   ref_sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmm3d  sm3   ref_sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u

xlp3   sp3   gp3  vcc vss level_comparator_line
xlp1   sp1   gp1  vcc vss level_comparator_line
xlm1   sm1   gm1  vcc vss level_comparator_line
xlm3   sm3   gm3  vcc vss level_comparator_line

* ------------------------------------------------------------------------------
* Ladder and scale DAC
* ------------------------------------------------------------------------------
* The ladder hangs from vcc, where the pads rest with no cell current, in
* six equal steps of half a unit. Each tap then equals a pad voltage at the
* level that it is compared with, so every input pair is balanced at its
* trip point.
*
* The ladder current copies a main cell: main source units and a trim
* finger of the output stage's length, under a cascode biased like the
* output stage's, so it follows the cell current over the corners and only
* the rppd error of about 5% is left to the scale code. The units are
* narrower than the output stage's, so the scale codes at slow and fast keep
* similar margins to 0 and 31. The trim finger stays because it grows
* against the units at fast, as the cell's trim fingers do.
*
* Each scale code adds 2/14 of a copy of the cell's trim finger, so the
* scale step follows the cell's trim step over the corners. A scale step of
* three trim codes or more at the pads moves the one-unit taps by a whole
* trim code, and the trim then leaves equal cells a code apart.

xrl1   vcc  a1   vss rppd w=4u l=3.10u                        $ 219 ohm, 64 mV at code 18
xrl2   a1   a2   vss rppd w=4u l=3.10u
xrl3   a2   a3   vss rppd w=4u l=3.10u
xrl4   a3   a4   vss rppd w=4u l=3.10u
xrl5   a4   a5   vss rppd w=4u l=3.10u
xrl6   a5   a6   vss rppd w=4u l=3.10u

xmlc   a6   vcasl ls  vss sg13_hv_nmos w=10u l=0.5u m=3       $ cascode, cell density
xmlb   ls   vbne vss  vss sg13_hv_nmos w=8.84u l=0.5u m=3     $ main source units, 217 uA, centre the scale codes
xmlt   ls   vbne vss  vss sg13_hv_nmos w=2.35u l=0.5u         $ trim finger, 25 uA
xmls0  ls   vs0  vss  vss sg13_hv_nmos w=1u l=2u m=2           $ copies of the diode's units, 2/14 per code
xmls1  ls   vs1  vss  vss sg13_hv_nmos w=1u l=2u m=4
xmls2  ls   vs2  vss  vss sg13_hv_nmos w=1u l=2u m=8
xmls3  ls   vs3  vss  vss sg13_hv_nmos w=1u l=2u m=16
xmls4  ls   vs4  vss  vss sg13_hv_nmos w=1u l=2u m=32

* code step from a copy of the cell's trim finger
xmlr   lrs  vbne vss  vss sg13_hv_nmos w=2.35u l=0.5u           $ 25 uA, the cell's trim finger
xmlrc  lrd  vcasl lrs vss sg13_hv_nmos w=2.5u l=0.5u            $ cascode, cell density
xmlpd  lrd  lrd  vcc  vcc sg13_hv_pmos w=2u l=4u               $ long, the two drains sit at different levels
xmlpo  lnd  lrd  vcc  vcc sg13_hv_pmos w=2u l=4u
xmlnd  lnd  lnd  vss  vss sg13_hv_nmos w=1u l=2u m=14          $ 14 units for the 25 uA copy

* cascode bias, the output stage's at a quarter of its current
xrcl   vcc   vcasl vss rppd w=0.5u l=193.6u                   $ 100 kohm, 11 uA
xmcl   vcasl vcasl vcsl vss sg13_hv_nmos w=1.25u l=0.5u
xrsl   vcsl  vss   vss rppd w=0.5u l=76u                      $ 40 kohm

* Tap switches, hv PMOS with the body at vcc. refp and refn take opposite
* taps, so the reference common mode stays at a3 for every selection.
xsp3p  refp gp3  vcc  vcc  sg13_hv_pmos w=2u l=0.5u           $ +3: vcc - a6
xsp3n  refn gp3  a6   vcc  sg13_hv_pmos w=2u l=0.5u
xsp1p  refp gp1  a2   vcc  sg13_hv_pmos w=2u l=0.5u           $ +1: a2 - a4
xsp1n  refn gp1  a4   vcc  sg13_hv_pmos w=2u l=0.5u
xsm1p  refp gm1  a4   vcc  sg13_hv_pmos w=2u l=0.5u           $ -1: a4 - a2
xsm1n  refn gm1  a2   vcc  sg13_hv_pmos w=2u l=0.5u
xsm3p  refp gm3  a6   vcc  sg13_hv_pmos w=2u l=0.5u           $ -3: a6 - vcc
xsm3n  refn gm3  vcc  vcc  sg13_hv_pmos w=2u l=0.5u

* ------------------------------------------------------------------------------
* Pad isolation
* ------------------------------------------------------------------------------
* 5.2 kohm in series with each pad hides the 64 input instances behind it
* from the pad above a few hundred MHz. Both pads carry the same base
* current at a trip point, so the drops cancel in the difference.

xwpp   padp vss  cparasitic c=5f                              $ pad to resistor
xwpn   padn vss  cparasitic c=5f
xrip   padp inp  vss rppd w=0.5u l=10u                        $ 5.2 kohm
xrin   padn inn  vss rppd w=0.5u l=10u                        $ 5.2 kohm
xwip   inp  vss  cparasitic c=10f
xwin   inn  vss  cparasitic c=10f
xwrp   refp vss  cparasitic c=10f
xwrn   refn vss  cparasitic c=10f

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Pair x compares padp with refp and pair y padn with refn, and their
* collectors sum on the loads, so o1p falls as padp - padn rises past
* refp - refn. The chopped copies have their collectors crossed and take
* the tails while chop is set. Pad transistors' bases reach vcc + 12 mV,
* so the loads drop at most 0.22 V to keep the forward base-collector
* voltage under 0.3 V.

xxa    o1p  inp  exn  vss level_comparator_input              $ pad side, straight
xxb    o1n  refp exn  vss level_comparator_input
xya    o1n  inn  eyn  vss level_comparator_input
xyb    o1p  refn eyn  vss level_comparator_input
xmtxn  exn  vtn  vss  vss sg13_hv_nmos w=34u l=2u m=2        $ 150 uA, long against CLM
xmtyn  eyn  vtn  vss  vss sg13_hv_nmos w=34u l=2u m=2        $ 150 uA, long against CLM

xxac   o1n  inp  exc  vss level_comparator_input              $ pad side, crossed
xxbc   o1p  refp exc  vss level_comparator_input
xyac   o1p  inn  eyc  vss level_comparator_input
xybc   o1n  refn eyc  vss level_comparator_input
xmtxc  exc  vtc  vss  vss sg13_hv_nmos w=34u l=2u m=2        $ 150 uA, long against CLM
xmtyc  eyc  vtc  vss  vss sg13_hv_nmos w=34u l=2u m=2        $ 150 uA, long against CLM

* Bleeds on vbn, which stays up while enable is clear. Without them every
* emitter behind a gated tail is held only by leakage while disabled, and
* operating points with the comparator disabled needed gmin stepping. The
* pairs that chop has turned off run on their bleed alone and pass about 1%
* of their own offset to the input.
xmbxn  exn  vbn  vss  vss sg13_hv_nmos w=0.5u l=2u           $ 1.5 uA
xmbyn  eyn  vbn  vss  vss sg13_hv_nmos w=0.5u l=2u           $ 1.5 uA
xmbxc  exc  vbn  vss  vss sg13_hv_nmos w=0.5u l=2u           $ 1.5 uA
xmbyc  eyc  vbn  vss  vss sg13_hv_nmos w=0.5u l=2u           $ 1.5 uA

xr1p   vcc  o1p  vss rppd w=4u l=11u                          $ 733 ohm, 0.22 V at 300 uA
xr1n   vcc  o1n  vss rppd w=4u l=11u                          $ 733 ohm, 0.22 V at 300 uA
xw1p   o1p  vss  cparasitic c=10f
xw1n   o1n  vss  cparasitic c=10f

* ------------------------------------------------------------------------------
* Second stage and followers
* ------------------------------------------------------------------------------
* Its bases also reach vcc, so the swing stays at 0.22 V. Thirty-two
* instances a side keep its offset near 0.3 mV at the input, where the first
* stage's gain of 2 divides it.

xq2p   o2n  o1p  e2   vss level_comparator_input
xq2n   o2p  o1n  e2   vss level_comparator_input
xmt2   e2   vbne vss  vss sg13_hv_nmos w=15u l=0.5u           $ 150 uA
xmb2   e2   vbn  vss  vss sg13_hv_nmos w=0.5u l=2u           $ 1.5 uA
xr2p   vcc  o2p  vss rppd w=2u l=11u                          $ 1.47 kohm, 0.22 V at 150 uA
xr2n   vcc  o2n  vss rppd w=2u l=11u                          $ 1.47 kohm, 0.22 V at 150 uA

xqfp1  vcc  o2p  fp   vss level_comparator_quad
xqfp2  vcc  o2p  fp   vss level_comparator_quad
xqfn1  vcc  o2n  fn   vss level_comparator_quad
xqfn2  vcc  o2n  fn   vss level_comparator_quad
xmfp   fp   vbne vss  vss sg13_hv_nmos w=4u l=0.5u            $ 40 uA
xmfn   fn   vbne vss  vss sg13_hv_nmos w=4u l=0.5u            $ 40 uA
xmbfp  fp   vbn  vss  vss sg13_hv_nmos w=0.5u l=2u           $ 1.5 uA
xmbfn  fn   vbn  vss  vss sg13_hv_nmos w=0.5u l=2u           $ 1.5 uA

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* The third pair sinks from hv PMOS diodes, whose copies meet at o, so o
* swings from rail to rail. An hv NMOS turns o into a 1.2 V level at ol,
* and decision is forced low while enable is clear.

xq3p1  c3n  fp   e3   vss level_comparator_quad
xq3p2  c3n  fp   e3   vss level_comparator_quad
xq3n1  c3p  fn   e3   vss level_comparator_quad
xq3n2  c3p  fn   e3   vss level_comparator_quad
xmt3   e3   vbne vss  vss sg13_hv_nmos w=6u l=0.5u            $ 60 uA
xmb3   e3   vbn  vss  vss sg13_hv_nmos w=0.5u l=2u           $ 1.5 uA
xmdp   c3p  c3p  vcc  vcc sg13_hv_pmos w=80u l=1u             $ low VGS for the collector
xmdn   c3n  c3n  vcc  vcc sg13_hv_pmos w=80u l=1u
xmop   o    c3p  vcc  vcc sg13_hv_pmos w=80u l=1u             $ sources c3p's current into o
xmon   d3   c3n  vcc  vcc sg13_hv_pmos w=80u l=1u
xmnd   d3   d3   vss  vss sg13_hv_nmos w=4u l=2u
xmno   o    d3   vss  vss sg13_hv_nmos w=4u l=2u              $ sinks c3n's current from o
xwo    o    vss  cparasitic c=5f
xmoc   o    en_n vss  vss sg13_hv_nmos w=0.5u l=0.5u          $ holds o low while disabled

xmnc   ol   o    vss  vss sg13_hv_nmos w=1u l=0.5u            $ thick gate, o reaches vcc
xmpc   ol   vss  vdd  vdd sg13_lv_pmos w=0.3u l=2u            $ weak pull-up

xmen_p en_n enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmen_n en_n enable vss vss sg13_lv_nmos w=0.3u l=0.13u
xmda   dec_a ol   vdd  vdd  sg13_lv_pmos w=2u l=0.13u         $ NOR of ol and en_n
xmdb   decision en_n dec_a vdd sg13_lv_pmos w=2u l=0.13u
xmdc   decision ol   vss  vss sg13_lv_nmos w=1u l=0.13u
xmdd   decision en_n vss  vss sg13_lv_nmos w=1u l=0.13u

.ends level_comparator
