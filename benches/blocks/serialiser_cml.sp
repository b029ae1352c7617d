blk_serialiser_cml - serialiser_cml order, timing window, current
* ==============================================================================
* serialiser_cml.sp - CML 8:2 serialiser block testbench
* ==============================================================================

.option warn=1 maxwarns=20

* ------------------------------------------------------------------------------
* Timing parameters
* ------------------------------------------------------------------------------
* doffK moves the data edges of line K away from the centre of its capture
* window. ck2_phase is the delay from each c1g25 edge to the next rising
* edge of c2g5, both taken at the serialiser pins.

.param doff0 = 0 doff1 = 0 doff2 = 0 doff3 = 0
.param doff4 = 0 doff5 = 0 doff6 = 0 doff7 = 0
.param ck2_phase = 130p

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vcc    vcc   0       {vcc}
vdd    vdd   0       {vdd}
vdut   vcc   vcc_dut 0
ibench 0     iref    100u
rbench iref  0       1meg
cbench iref  0       1p
xbias  iref  vbn     vbcml vcc vdd 0 bias

* npn self-heating gives NaN in the first iterations of the operating point
* unless the bias nets and the bias block's loop start near their levels.
.nodeset v(iref)=0.8 v(vbn)=0.9 v(vbcml)=1.1
.nodeset v(xbias.pgate)={vcc - 0.9} v(xbias.ydrain)=1.65 v(xbias.xcol)=1.9
.nodeset v(xbias.refcol)={vcc - 1.2} v(xbias.fsup)={vcc - 0.2} v(xbias.fcol)={vcc - 0.55}

* ------------------------------------------------------------------------------
* Die-side clocks from 50 ohm
* ------------------------------------------------------------------------------
* CML levels as clock_rx_cml gives them, 25 ps edges. c1g25 first rises
* at 200 ps.

vc1_p sc1_p vcc pulse(-0.25 0 187.5p 25p 25p 375p 800p)
vc1_n sc1_n vcc pulse(0 -0.25 187.5p 25p 25p 375p 800p)
vc2_p sc2_p vcc pulse(-0.25 0 {187.5p + ck2_phase} 25p 25p 175p 400p)
vc2_n sc2_n vcc pulse(0 -0.25 {187.5p + ck2_phase} 25p 25p 175p 400p)
rc1_p sc1_p c1g25_p 50
rc1_n sc1_n c1g25_n 50
rc2_p sc2_p c2g5_p 50
rc2_n sc2_n c2g5_n 50

* ------------------------------------------------------------------------------
* Data from 50 ohm, 1.25 Gb/s
* ------------------------------------------------------------------------------
* Word w is valid from 800 w - 200 ps + doffK, so doffK = 0 centres it on the
* c1g25 rising edge at 800 w + 200 ps. Line k carries symbol 8 w + k, and
* every line changes on at least three of the four checked word boundaries.

vd0_p   sd0_p   vcc pwl(0 -0.25 {5.8e-10 + doff0} -0.25 {6.2e-10 + doff0} 0 {2.18e-09 + doff0} 0
+ {2.22e-09 + doff0} -0.25 {2.98e-09 + doff0} -0.25 {3.02e-09 + doff0} 0 {3.78e-09 + doff0} 0
+ {3.82e-09 + doff0} -0.25)
vd0_n   sd0_n   vcc pwl(0 0 {5.8e-10 + doff0} 0 {6.2e-10 + doff0} -0.25 {2.18e-09 + doff0} -0.25
+ {2.22e-09 + doff0} 0 {2.98e-09 + doff0} 0 {3.02e-09 + doff0} -0.25 {3.78e-09 + doff0} -0.25
+ {3.82e-09 + doff0} 0)
vd1_p   sd1_p   vcc pwl(0 -0.25 {5.8e-10 + doff1} -0.25 {6.2e-10 + doff1} 0 {2.18e-09 + doff1} 0
+ {2.22e-09 + doff1} -0.25 {2.98e-09 + doff1} -0.25 {3.02e-09 + doff1} 0 {3.78e-09 + doff1} 0
+ {3.82e-09 + doff1} -0.25)
vd1_n   sd1_n   vcc pwl(0 0 {5.8e-10 + doff1} 0 {6.2e-10 + doff1} -0.25 {2.18e-09 + doff1} -0.25
+ {2.22e-09 + doff1} 0 {2.98e-09 + doff1} 0 {3.02e-09 + doff1} -0.25 {3.78e-09 + doff1} -0.25
+ {3.82e-09 + doff1} 0)
vd2_p   sd2_p   vcc pwl(0 -0.25 {1.38e-09 + doff2} -0.25 {1.42e-09 + doff2} 0 {2.18e-09 + doff2} 0
+ {2.22e-09 + doff2} -0.25 {2.98e-09 + doff2} -0.25 {3.02e-09 + doff2} 0 {3.78e-09 + doff2} 0
+ {3.82e-09 + doff2} -0.25)
vd2_n   sd2_n   vcc pwl(0 0 {1.38e-09 + doff2} 0 {1.42e-09 + doff2} -0.25 {2.18e-09 + doff2} -0.25
+ {2.22e-09 + doff2} 0 {2.98e-09 + doff2} 0 {3.02e-09 + doff2} -0.25 {3.78e-09 + doff2} -0.25
+ {3.82e-09 + doff2} 0)
vd3_p   sd3_p   vcc pwl(0 0 {5.8e-10 + doff3} 0 {6.2e-10 + doff3} -0.25 {1.38e-09 + doff3} -0.25
+ {1.42e-09 + doff3} 0 {2.98e-09 + doff3} 0 {3.02e-09 + doff3} -0.25 {3.78e-09 + doff3} -0.25
+ {3.82e-09 + doff3} 0)
vd3_n   sd3_n   vcc pwl(0 -0.25 {5.8e-10 + doff3} -0.25 {6.2e-10 + doff3} 0 {1.38e-09 + doff3} 0
+ {1.42e-09 + doff3} -0.25 {2.98e-09 + doff3} -0.25 {3.02e-09 + doff3} 0 {3.78e-09 + doff3} 0
+ {3.82e-09 + doff3} -0.25)
vd4_p   sd4_p   vcc pwl(0 0 {1.38e-09 + doff4} 0 {1.42e-09 + doff4} -0.25 {2.18e-09 + doff4} -0.25
+ {2.22e-09 + doff4} 0 {2.98e-09 + doff4} 0 {3.02e-09 + doff4} -0.25 {3.78e-09 + doff4} -0.25
+ {3.82e-09 + doff4} 0)
vd4_n   sd4_n   vcc pwl(0 -0.25 {1.38e-09 + doff4} -0.25 {1.42e-09 + doff4} 0 {2.18e-09 + doff4} 0
+ {2.22e-09 + doff4} -0.25 {2.98e-09 + doff4} -0.25 {3.02e-09 + doff4} 0 {3.78e-09 + doff4} 0
+ {3.82e-09 + doff4} -0.25)
vd5_p   sd5_p   vcc pwl(0 -0.25 {5.8e-10 + doff5} -0.25 {6.2e-10 + doff5} 0 {1.38e-09 + doff5} 0
+ {1.42e-09 + doff5} -0.25 {2.18e-09 + doff5} -0.25 {2.22e-09 + doff5} 0 {2.98e-09 + doff5} 0
+ {3.02e-09 + doff5} -0.25 {3.78e-09 + doff5} -0.25 {3.82e-09 + doff5} 0)
vd5_n   sd5_n   vcc pwl(0 0 {5.8e-10 + doff5} 0 {6.2e-10 + doff5} -0.25 {1.38e-09 + doff5} -0.25
+ {1.42e-09 + doff5} 0 {2.18e-09 + doff5} 0 {2.22e-09 + doff5} -0.25 {2.98e-09 + doff5} -0.25
+ {3.02e-09 + doff5} 0 {3.78e-09 + doff5} 0 {3.82e-09 + doff5} -0.25)
vd6_p   sd6_p   vcc pwl(0 -0.25 {5.8e-10 + doff6} -0.25 {6.2e-10 + doff6} 0 {1.38e-09 + doff6} 0
+ {1.42e-09 + doff6} -0.25 {2.98e-09 + doff6} -0.25 {3.02e-09 + doff6} 0 {3.78e-09 + doff6} 0
+ {3.82e-09 + doff6} -0.25)
vd6_n   sd6_n   vcc pwl(0 0 {5.8e-10 + doff6} 0 {6.2e-10 + doff6} -0.25 {1.38e-09 + doff6} -0.25
+ {1.42e-09 + doff6} 0 {2.98e-09 + doff6} 0 {3.02e-09 + doff6} -0.25 {3.78e-09 + doff6} -0.25
+ {3.82e-09 + doff6} 0)
vd7_p   sd7_p   vcc pwl(0 -0.25 {5.8e-10 + doff7} -0.25 {6.2e-10 + doff7} 0 {1.38e-09 + doff7} 0
+ {1.42e-09 + doff7} -0.25 {2.18e-09 + doff7} -0.25 {2.22e-09 + doff7} 0 {3.78e-09 + doff7} 0
+ {3.82e-09 + doff7} -0.25)
vd7_n   sd7_n   vcc pwl(0 0 {5.8e-10 + doff7} 0 {6.2e-10 + doff7} -0.25 {1.38e-09 + doff7} -0.25
+ {1.42e-09 + doff7} 0 {2.18e-09 + doff7} 0 {2.22e-09 + doff7} -0.25 {3.78e-09 + doff7} -0.25
+ {3.82e-09 + doff7} 0)
rd0_p   sd0_p d0_p 50
rd0_n   sd0_n d0_n 50
rd1_p   sd1_p d1_p 50
rd1_n   sd1_n d1_n 50
rd2_p   sd2_p d2_p 50
rd2_n   sd2_n d2_n 50
rd3_p   sd3_p d3_p 50
rd3_n   sd3_n d3_n 50
rd4_p   sd4_p d4_p 50
rd4_n   sd4_n d4_n 50
rd5_p   sd5_p d5_p 50
rd5_n   sd5_n d5_n 50
rd6_p   sd6_p d6_p 50
rd6_n   sd6_n d6_n 50
rd7_p   sd7_p d7_p 50
rd7_n   sd7_n d7_n 50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut d0_p d0_n d1_p d1_n d2_p d2_n d3_p d3_n d4_p d4_n d5_p d5_n d6_p d6_n
+ d7_p d7_n c1g25_p c1g25_n c2g5_p c2g5_n ev_p ev_n od_p od_n vbn vbcml
+ vcc_dut 0 serialiser_cml

* Latch outputs start from a valid level, because the cross-coupled pairs
* stall the operating point when they start balanced.
.nodeset v(xdut.a0_p)={vcc} v(xdut.a0_n)={vcc - 0.25}
.nodeset v(xdut.a1_p)={vcc} v(xdut.a1_n)={vcc - 0.25}
.nodeset v(xdut.a2_p)={vcc} v(xdut.a2_n)={vcc - 0.25}
.nodeset v(xdut.a3_p)={vcc} v(xdut.a3_n)={vcc - 0.25}
.nodeset v(xdut.b0_p)={vcc} v(xdut.b0_n)={vcc - 0.25}
.nodeset v(xdut.b1_p)={vcc} v(xdut.b1_n)={vcc - 0.25}
.nodeset v(xdut.b2_p)={vcc} v(xdut.b2_n)={vcc - 0.25}
.nodeset v(xdut.b3_p)={vcc} v(xdut.b3_n)={vcc - 0.25}
.nodeset v(xdut.h0_p)={vcc} v(xdut.h0_n)={vcc - 0.25}
.nodeset v(xdut.h1_p)={vcc} v(xdut.h1_n)={vcc - 0.25}
.nodeset v(xdut.h2_p)={vcc} v(xdut.h2_n)={vcc - 0.25}
.nodeset v(xdut.h3_p)={vcc} v(xdut.h3_n)={vcc - 0.25}
.nodeset v(xdut.g0_p)={vcc} v(xdut.g0_n)={vcc - 0.25}
.nodeset v(xdut.g1_p)={vcc} v(xdut.g1_n)={vcc - 0.25}

* ------------------------------------------------------------------------------
* Decoder loads
* ------------------------------------------------------------------------------
* ev and od each drive the msb input of a gray_decoder, the heavier of its
* two inputs, through 30 fF of wire per line.

vlsb_p lsb_p vcc 0
vlsb_n lsb_n vcc -0.25
xde ev_p ev_n lsb_p lsb_n te1_p te1_n te2_p te2_n te3_p te3_n vbn vbcml vcc 0
+ gray_decoder
xdo od_p od_n lsb_p lsb_n to1_p to1_n to2_p to2_n to3_p to3_n vbn vbcml vcc 0
+ gray_decoder
xwe_p ev_p 0 cparasitic c=30f
xwe_n ev_n 0 cparasitic c=30f
xwo_p od_p 0 cparasitic c=30f
xwo_n od_n 0 cparasitic c=30f

.tran 2p 4.6n

.control
set noaskquit

let ev_expected = vector(20) * 0
let od_expected = vector(20) * 0
let ev_expected[2] = 1
let ev_expected[4] = 1
let ev_expected[6] = 1
let ev_expected[7] = 1
let ev_expected[8] = 1
let ev_expected[9] = 1
let ev_expected[14] = 1
let ev_expected[16] = 1
let ev_expected[17] = 1
let ev_expected[19] = 1
let od_expected[1] = 1
let od_expected[4] = 1
let od_expected[6] = 1
let od_expected[7] = 1
let od_expected[8] = 1
let od_expected[9] = 1
let od_expected[13] = 1
let od_expected[14] = 1
let od_expected[15] = 1
let od_expected[16] = 1
let od_expected[19] = 1

* ------------------------------------------------------------------------------
* Nominal run
* ------------------------------------------------------------------------------

run
let diff_c1 = v(c1g25_p) - v(c1g25_n)
let diff_c2 = v(c2g5_p) - v(c2g5_n)
let diff_ev = v(ev_p) - v(ev_n)
let diff_od = v(od_p) - v(od_n)
let window = time ge 0.3n
meas tran c1_first when diff_c1=0 rise=1
meas tran c2_first when diff_c2=0 rise=1

* order
* Symbol i of each output is sampled 120 ps after the c2g5 edge that
* opens its slot. A level under 0.1 V counts as an error.
let order_errors = 0
let delays = vector(40) * 0
let count = 0
let slot = 0
while slot < 20
  let edge = c2_first + slot * 200p
  let at_time = edge + 120p
  meas tran ev_level find diff_ev at=$&at_time
  meas tran od_level find diff_od at=$&at_time
  let order_errors = order_errors + ((ev_level gt 0) ne ev_expected[slot]) + (abs(ev_level) lt 0.1)
  let order_errors = order_errors + ((od_level gt 0) ne od_expected[slot]) + (abs(od_level) lt 0.1)
  let from_time = edge - 40p
  if slot > 0
    if ev_expected[slot] ne ev_expected[slot - 1]
      meas tran delay trig diff_c2 val=0 td=$&from_time cross=1 targ diff_ev val=0 td=$&from_time cross=1
      let delays[count] = delay
      let count = count + 1
    end
    if od_expected[slot] ne od_expected[slot - 1]
      meas tran delay trig diff_c2 val=0 td=$&from_time cross=1 targ diff_od val=0 td=$&from_time cross=1
      let delays[count] = delay
      let count = count + 1
    end
  end
  let slot = slot + 1
end
let symbols_checked = 40
let used = delays[0, count - 1]
let clock_to_output_max_ps = 1e12 * vecmax(used)
let clock_to_output_min_ps = 1e12 * vecmin(used)
let c2g5_after_c1g25_ps = 1e12 * (c2_first - c1_first)

* swing and current
meas tran ev_high max v(ev_p) from=1n to=4.6n
meas tran ev_low  min v(ev_p) from=1n to=4.6n
let swing_ev_v = ev_high - ev_low
meas tran supply_avg avg i(vdut) from=1n to=4.6n
let supply_current_ma = 1e3 * supply_avg

* npn VCE and forward VBC, and the lowest tail VDS
let worst_vce = vector(124)
let worst_vbc = vector(124)
let worst_vce[0] = vecmax(window * (v(xdut.a0_n) - v(xdut.xla0.et)) - 10 * (1 - window))
let worst_vbc[0] = vecmax(window * (v(d0_p) - v(xdut.a0_n)) - 10 * (1 - window))
let worst_vce[1] = vecmax(window * (v(xdut.a0_p) - v(xdut.xla0.et)) - 10 * (1 - window))
let worst_vbc[1] = vecmax(window * (v(d0_n) - v(xdut.a0_p)) - 10 * (1 - window))
let worst_vce[2] = vecmax(window * (v(xdut.a0_n) - v(xdut.xla0.eh)) - 10 * (1 - window))
let worst_vbc[2] = vecmax(window * (v(xdut.a0_p) - v(xdut.a0_n)) - 10 * (1 - window))
let worst_vce[3] = vecmax(window * (v(xdut.a0_p) - v(xdut.xla0.eh)) - 10 * (1 - window))
let worst_vbc[3] = vecmax(window * (v(xdut.a0_n) - v(xdut.a0_p)) - 10 * (1 - window))
let worst_vce[4] = vecmax(window * (v(xdut.xla0.et) - v(xdut.xla0.tail)) - 10 * (1 - window))
let worst_vbc[4] = vecmax(window * (v(xdut.s1_n) - v(xdut.xla0.et)) - 10 * (1 - window))
let worst_vce[5] = vecmax(window * (v(xdut.xla0.eh) - v(xdut.xla0.tail)) - 10 * (1 - window))
let worst_vbc[5] = vecmax(window * (v(xdut.s1_p) - v(xdut.xla0.eh)) - 10 * (1 - window))
let worst_vce[6] = vecmax(window * (v(xdut.b0_n) - v(xdut.xlb0.et)) - 10 * (1 - window))
let worst_vbc[6] = vecmax(window * (v(d4_p) - v(xdut.b0_n)) - 10 * (1 - window))
let worst_vce[7] = vecmax(window * (v(xdut.b0_p) - v(xdut.xlb0.et)) - 10 * (1 - window))
let worst_vbc[7] = vecmax(window * (v(d4_n) - v(xdut.b0_p)) - 10 * (1 - window))
let worst_vce[8] = vecmax(window * (v(xdut.b0_n) - v(xdut.xlb0.eh)) - 10 * (1 - window))
let worst_vbc[8] = vecmax(window * (v(xdut.b0_p) - v(xdut.b0_n)) - 10 * (1 - window))
let worst_vce[9] = vecmax(window * (v(xdut.b0_p) - v(xdut.xlb0.eh)) - 10 * (1 - window))
let worst_vbc[9] = vecmax(window * (v(xdut.b0_n) - v(xdut.b0_p)) - 10 * (1 - window))
let worst_vce[10] = vecmax(window * (v(xdut.xlb0.et) - v(xdut.xlb0.tail)) - 10 * (1 - window))
let worst_vbc[10] = vecmax(window * (v(xdut.s1_n) - v(xdut.xlb0.et)) - 10 * (1 - window))
let worst_vce[11] = vecmax(window * (v(xdut.xlb0.eh) - v(xdut.xlb0.tail)) - 10 * (1 - window))
let worst_vbc[11] = vecmax(window * (v(xdut.s1_p) - v(xdut.xlb0.eh)) - 10 * (1 - window))
let worst_vce[12] = vecmax(window * (v(xdut.h0_n) - v(xdut.xlh0.et)) - 10 * (1 - window))
let worst_vbc[12] = vecmax(window * (v(xdut.b0_p) - v(xdut.h0_n)) - 10 * (1 - window))
let worst_vce[13] = vecmax(window * (v(xdut.h0_p) - v(xdut.xlh0.et)) - 10 * (1 - window))
let worst_vbc[13] = vecmax(window * (v(xdut.b0_n) - v(xdut.h0_p)) - 10 * (1 - window))
let worst_vce[14] = vecmax(window * (v(xdut.h0_n) - v(xdut.xlh0.eh)) - 10 * (1 - window))
let worst_vbc[14] = vecmax(window * (v(xdut.h0_p) - v(xdut.h0_n)) - 10 * (1 - window))
let worst_vce[15] = vecmax(window * (v(xdut.h0_p) - v(xdut.xlh0.eh)) - 10 * (1 - window))
let worst_vbc[15] = vecmax(window * (v(xdut.h0_n) - v(xdut.h0_p)) - 10 * (1 - window))
let worst_vce[16] = vecmax(window * (v(xdut.xlh0.et) - v(xdut.xlh0.tail)) - 10 * (1 - window))
let worst_vbc[16] = vecmax(window * (v(xdut.s1_p) - v(xdut.xlh0.et)) - 10 * (1 - window))
let worst_vce[17] = vecmax(window * (v(xdut.xlh0.eh) - v(xdut.xlh0.tail)) - 10 * (1 - window))
let worst_vbc[17] = vecmax(window * (v(xdut.s1_n) - v(xdut.xlh0.eh)) - 10 * (1 - window))
let worst_vce[18] = vecmax(window * (v(xdut.r0_n) - v(xdut.xm10.ea)) - 10 * (1 - window))
let worst_vbc[18] = vecmax(window * (v(xdut.a0_p) - v(xdut.r0_n)) - 10 * (1 - window))
let worst_vce[19] = vecmax(window * (v(xdut.r0_p) - v(xdut.xm10.ea)) - 10 * (1 - window))
let worst_vbc[19] = vecmax(window * (v(xdut.a0_n) - v(xdut.r0_p)) - 10 * (1 - window))
let worst_vce[20] = vecmax(window * (v(xdut.r0_n) - v(xdut.xm10.eb)) - 10 * (1 - window))
let worst_vbc[20] = vecmax(window * (v(xdut.h0_p) - v(xdut.r0_n)) - 10 * (1 - window))
let worst_vce[21] = vecmax(window * (v(xdut.r0_p) - v(xdut.xm10.eb)) - 10 * (1 - window))
let worst_vbc[21] = vecmax(window * (v(xdut.h0_n) - v(xdut.r0_p)) - 10 * (1 - window))
let worst_vce[22] = vecmax(window * (v(xdut.xm10.ea) - v(xdut.xm10.tail)) - 10 * (1 - window))
let worst_vbc[22] = vecmax(window * (v(xdut.s1_p) - v(xdut.xm10.ea)) - 10 * (1 - window))
let worst_vce[23] = vecmax(window * (v(xdut.xm10.eb) - v(xdut.xm10.tail)) - 10 * (1 - window))
let worst_vbc[23] = vecmax(window * (v(xdut.s1_n) - v(xdut.xm10.eb)) - 10 * (1 - window))
let worst_vce[24] = vecmax(window * (v(xdut.a1_n) - v(xdut.xla1.et)) - 10 * (1 - window))
let worst_vbc[24] = vecmax(window * (v(d1_p) - v(xdut.a1_n)) - 10 * (1 - window))
let worst_vce[25] = vecmax(window * (v(xdut.a1_p) - v(xdut.xla1.et)) - 10 * (1 - window))
let worst_vbc[25] = vecmax(window * (v(d1_n) - v(xdut.a1_p)) - 10 * (1 - window))
let worst_vce[26] = vecmax(window * (v(xdut.a1_n) - v(xdut.xla1.eh)) - 10 * (1 - window))
let worst_vbc[26] = vecmax(window * (v(xdut.a1_p) - v(xdut.a1_n)) - 10 * (1 - window))
let worst_vce[27] = vecmax(window * (v(xdut.a1_p) - v(xdut.xla1.eh)) - 10 * (1 - window))
let worst_vbc[27] = vecmax(window * (v(xdut.a1_n) - v(xdut.a1_p)) - 10 * (1 - window))
let worst_vce[28] = vecmax(window * (v(xdut.xla1.et) - v(xdut.xla1.tail)) - 10 * (1 - window))
let worst_vbc[28] = vecmax(window * (v(xdut.s1_n) - v(xdut.xla1.et)) - 10 * (1 - window))
let worst_vce[29] = vecmax(window * (v(xdut.xla1.eh) - v(xdut.xla1.tail)) - 10 * (1 - window))
let worst_vbc[29] = vecmax(window * (v(xdut.s1_p) - v(xdut.xla1.eh)) - 10 * (1 - window))
let worst_vce[30] = vecmax(window * (v(xdut.b1_n) - v(xdut.xlb1.et)) - 10 * (1 - window))
let worst_vbc[30] = vecmax(window * (v(d5_p) - v(xdut.b1_n)) - 10 * (1 - window))
let worst_vce[31] = vecmax(window * (v(xdut.b1_p) - v(xdut.xlb1.et)) - 10 * (1 - window))
let worst_vbc[31] = vecmax(window * (v(d5_n) - v(xdut.b1_p)) - 10 * (1 - window))
let worst_vce[32] = vecmax(window * (v(xdut.b1_n) - v(xdut.xlb1.eh)) - 10 * (1 - window))
let worst_vbc[32] = vecmax(window * (v(xdut.b1_p) - v(xdut.b1_n)) - 10 * (1 - window))
let worst_vce[33] = vecmax(window * (v(xdut.b1_p) - v(xdut.xlb1.eh)) - 10 * (1 - window))
let worst_vbc[33] = vecmax(window * (v(xdut.b1_n) - v(xdut.b1_p)) - 10 * (1 - window))
let worst_vce[34] = vecmax(window * (v(xdut.xlb1.et) - v(xdut.xlb1.tail)) - 10 * (1 - window))
let worst_vbc[34] = vecmax(window * (v(xdut.s1_n) - v(xdut.xlb1.et)) - 10 * (1 - window))
let worst_vce[35] = vecmax(window * (v(xdut.xlb1.eh) - v(xdut.xlb1.tail)) - 10 * (1 - window))
let worst_vbc[35] = vecmax(window * (v(xdut.s1_p) - v(xdut.xlb1.eh)) - 10 * (1 - window))
let worst_vce[36] = vecmax(window * (v(xdut.h1_n) - v(xdut.xlh1.et)) - 10 * (1 - window))
let worst_vbc[36] = vecmax(window * (v(xdut.b1_p) - v(xdut.h1_n)) - 10 * (1 - window))
let worst_vce[37] = vecmax(window * (v(xdut.h1_p) - v(xdut.xlh1.et)) - 10 * (1 - window))
let worst_vbc[37] = vecmax(window * (v(xdut.b1_n) - v(xdut.h1_p)) - 10 * (1 - window))
let worst_vce[38] = vecmax(window * (v(xdut.h1_n) - v(xdut.xlh1.eh)) - 10 * (1 - window))
let worst_vbc[38] = vecmax(window * (v(xdut.h1_p) - v(xdut.h1_n)) - 10 * (1 - window))
let worst_vce[39] = vecmax(window * (v(xdut.h1_p) - v(xdut.xlh1.eh)) - 10 * (1 - window))
let worst_vbc[39] = vecmax(window * (v(xdut.h1_n) - v(xdut.h1_p)) - 10 * (1 - window))
let worst_vce[40] = vecmax(window * (v(xdut.xlh1.et) - v(xdut.xlh1.tail)) - 10 * (1 - window))
let worst_vbc[40] = vecmax(window * (v(xdut.s1_p) - v(xdut.xlh1.et)) - 10 * (1 - window))
let worst_vce[41] = vecmax(window * (v(xdut.xlh1.eh) - v(xdut.xlh1.tail)) - 10 * (1 - window))
let worst_vbc[41] = vecmax(window * (v(xdut.s1_n) - v(xdut.xlh1.eh)) - 10 * (1 - window))
let worst_vce[42] = vecmax(window * (v(xdut.r1_n) - v(xdut.xm11.ea)) - 10 * (1 - window))
let worst_vbc[42] = vecmax(window * (v(xdut.a1_p) - v(xdut.r1_n)) - 10 * (1 - window))
let worst_vce[43] = vecmax(window * (v(xdut.r1_p) - v(xdut.xm11.ea)) - 10 * (1 - window))
let worst_vbc[43] = vecmax(window * (v(xdut.a1_n) - v(xdut.r1_p)) - 10 * (1 - window))
let worst_vce[44] = vecmax(window * (v(xdut.r1_n) - v(xdut.xm11.eb)) - 10 * (1 - window))
let worst_vbc[44] = vecmax(window * (v(xdut.h1_p) - v(xdut.r1_n)) - 10 * (1 - window))
let worst_vce[45] = vecmax(window * (v(xdut.r1_p) - v(xdut.xm11.eb)) - 10 * (1 - window))
let worst_vbc[45] = vecmax(window * (v(xdut.h1_n) - v(xdut.r1_p)) - 10 * (1 - window))
let worst_vce[46] = vecmax(window * (v(xdut.xm11.ea) - v(xdut.xm11.tail)) - 10 * (1 - window))
let worst_vbc[46] = vecmax(window * (v(xdut.s1_p) - v(xdut.xm11.ea)) - 10 * (1 - window))
let worst_vce[47] = vecmax(window * (v(xdut.xm11.eb) - v(xdut.xm11.tail)) - 10 * (1 - window))
let worst_vbc[47] = vecmax(window * (v(xdut.s1_n) - v(xdut.xm11.eb)) - 10 * (1 - window))
let worst_vce[48] = vecmax(window * (v(xdut.a2_n) - v(xdut.xla2.et)) - 10 * (1 - window))
let worst_vbc[48] = vecmax(window * (v(d2_p) - v(xdut.a2_n)) - 10 * (1 - window))
let worst_vce[49] = vecmax(window * (v(xdut.a2_p) - v(xdut.xla2.et)) - 10 * (1 - window))
let worst_vbc[49] = vecmax(window * (v(d2_n) - v(xdut.a2_p)) - 10 * (1 - window))
let worst_vce[50] = vecmax(window * (v(xdut.a2_n) - v(xdut.xla2.eh)) - 10 * (1 - window))
let worst_vbc[50] = vecmax(window * (v(xdut.a2_p) - v(xdut.a2_n)) - 10 * (1 - window))
let worst_vce[51] = vecmax(window * (v(xdut.a2_p) - v(xdut.xla2.eh)) - 10 * (1 - window))
let worst_vbc[51] = vecmax(window * (v(xdut.a2_n) - v(xdut.a2_p)) - 10 * (1 - window))
let worst_vce[52] = vecmax(window * (v(xdut.xla2.et) - v(xdut.xla2.tail)) - 10 * (1 - window))
let worst_vbc[52] = vecmax(window * (v(xdut.s1_n) - v(xdut.xla2.et)) - 10 * (1 - window))
let worst_vce[53] = vecmax(window * (v(xdut.xla2.eh) - v(xdut.xla2.tail)) - 10 * (1 - window))
let worst_vbc[53] = vecmax(window * (v(xdut.s1_p) - v(xdut.xla2.eh)) - 10 * (1 - window))
let worst_vce[54] = vecmax(window * (v(xdut.b2_n) - v(xdut.xlb2.et)) - 10 * (1 - window))
let worst_vbc[54] = vecmax(window * (v(d6_p) - v(xdut.b2_n)) - 10 * (1 - window))
let worst_vce[55] = vecmax(window * (v(xdut.b2_p) - v(xdut.xlb2.et)) - 10 * (1 - window))
let worst_vbc[55] = vecmax(window * (v(d6_n) - v(xdut.b2_p)) - 10 * (1 - window))
let worst_vce[56] = vecmax(window * (v(xdut.b2_n) - v(xdut.xlb2.eh)) - 10 * (1 - window))
let worst_vbc[56] = vecmax(window * (v(xdut.b2_p) - v(xdut.b2_n)) - 10 * (1 - window))
let worst_vce[57] = vecmax(window * (v(xdut.b2_p) - v(xdut.xlb2.eh)) - 10 * (1 - window))
let worst_vbc[57] = vecmax(window * (v(xdut.b2_n) - v(xdut.b2_p)) - 10 * (1 - window))
let worst_vce[58] = vecmax(window * (v(xdut.xlb2.et) - v(xdut.xlb2.tail)) - 10 * (1 - window))
let worst_vbc[58] = vecmax(window * (v(xdut.s1_n) - v(xdut.xlb2.et)) - 10 * (1 - window))
let worst_vce[59] = vecmax(window * (v(xdut.xlb2.eh) - v(xdut.xlb2.tail)) - 10 * (1 - window))
let worst_vbc[59] = vecmax(window * (v(xdut.s1_p) - v(xdut.xlb2.eh)) - 10 * (1 - window))
let worst_vce[60] = vecmax(window * (v(xdut.h2_n) - v(xdut.xlh2.et)) - 10 * (1 - window))
let worst_vbc[60] = vecmax(window * (v(xdut.b2_p) - v(xdut.h2_n)) - 10 * (1 - window))
let worst_vce[61] = vecmax(window * (v(xdut.h2_p) - v(xdut.xlh2.et)) - 10 * (1 - window))
let worst_vbc[61] = vecmax(window * (v(xdut.b2_n) - v(xdut.h2_p)) - 10 * (1 - window))
let worst_vce[62] = vecmax(window * (v(xdut.h2_n) - v(xdut.xlh2.eh)) - 10 * (1 - window))
let worst_vbc[62] = vecmax(window * (v(xdut.h2_p) - v(xdut.h2_n)) - 10 * (1 - window))
let worst_vce[63] = vecmax(window * (v(xdut.h2_p) - v(xdut.xlh2.eh)) - 10 * (1 - window))
let worst_vbc[63] = vecmax(window * (v(xdut.h2_n) - v(xdut.h2_p)) - 10 * (1 - window))
let worst_vce[64] = vecmax(window * (v(xdut.xlh2.et) - v(xdut.xlh2.tail)) - 10 * (1 - window))
let worst_vbc[64] = vecmax(window * (v(xdut.s1_p) - v(xdut.xlh2.et)) - 10 * (1 - window))
let worst_vce[65] = vecmax(window * (v(xdut.xlh2.eh) - v(xdut.xlh2.tail)) - 10 * (1 - window))
let worst_vbc[65] = vecmax(window * (v(xdut.s1_n) - v(xdut.xlh2.eh)) - 10 * (1 - window))
let worst_vce[66] = vecmax(window * (v(xdut.r2_n) - v(xdut.xm12.ea)) - 10 * (1 - window))
let worst_vbc[66] = vecmax(window * (v(xdut.a2_p) - v(xdut.r2_n)) - 10 * (1 - window))
let worst_vce[67] = vecmax(window * (v(xdut.r2_p) - v(xdut.xm12.ea)) - 10 * (1 - window))
let worst_vbc[67] = vecmax(window * (v(xdut.a2_n) - v(xdut.r2_p)) - 10 * (1 - window))
let worst_vce[68] = vecmax(window * (v(xdut.r2_n) - v(xdut.xm12.eb)) - 10 * (1 - window))
let worst_vbc[68] = vecmax(window * (v(xdut.h2_p) - v(xdut.r2_n)) - 10 * (1 - window))
let worst_vce[69] = vecmax(window * (v(xdut.r2_p) - v(xdut.xm12.eb)) - 10 * (1 - window))
let worst_vbc[69] = vecmax(window * (v(xdut.h2_n) - v(xdut.r2_p)) - 10 * (1 - window))
let worst_vce[70] = vecmax(window * (v(xdut.xm12.ea) - v(xdut.xm12.tail)) - 10 * (1 - window))
let worst_vbc[70] = vecmax(window * (v(xdut.s1_p) - v(xdut.xm12.ea)) - 10 * (1 - window))
let worst_vce[71] = vecmax(window * (v(xdut.xm12.eb) - v(xdut.xm12.tail)) - 10 * (1 - window))
let worst_vbc[71] = vecmax(window * (v(xdut.s1_n) - v(xdut.xm12.eb)) - 10 * (1 - window))
let worst_vce[72] = vecmax(window * (v(xdut.a3_n) - v(xdut.xla3.et)) - 10 * (1 - window))
let worst_vbc[72] = vecmax(window * (v(d3_p) - v(xdut.a3_n)) - 10 * (1 - window))
let worst_vce[73] = vecmax(window * (v(xdut.a3_p) - v(xdut.xla3.et)) - 10 * (1 - window))
let worst_vbc[73] = vecmax(window * (v(d3_n) - v(xdut.a3_p)) - 10 * (1 - window))
let worst_vce[74] = vecmax(window * (v(xdut.a3_n) - v(xdut.xla3.eh)) - 10 * (1 - window))
let worst_vbc[74] = vecmax(window * (v(xdut.a3_p) - v(xdut.a3_n)) - 10 * (1 - window))
let worst_vce[75] = vecmax(window * (v(xdut.a3_p) - v(xdut.xla3.eh)) - 10 * (1 - window))
let worst_vbc[75] = vecmax(window * (v(xdut.a3_n) - v(xdut.a3_p)) - 10 * (1 - window))
let worst_vce[76] = vecmax(window * (v(xdut.xla3.et) - v(xdut.xla3.tail)) - 10 * (1 - window))
let worst_vbc[76] = vecmax(window * (v(xdut.s1_n) - v(xdut.xla3.et)) - 10 * (1 - window))
let worst_vce[77] = vecmax(window * (v(xdut.xla3.eh) - v(xdut.xla3.tail)) - 10 * (1 - window))
let worst_vbc[77] = vecmax(window * (v(xdut.s1_p) - v(xdut.xla3.eh)) - 10 * (1 - window))
let worst_vce[78] = vecmax(window * (v(xdut.b3_n) - v(xdut.xlb3.et)) - 10 * (1 - window))
let worst_vbc[78] = vecmax(window * (v(d7_p) - v(xdut.b3_n)) - 10 * (1 - window))
let worst_vce[79] = vecmax(window * (v(xdut.b3_p) - v(xdut.xlb3.et)) - 10 * (1 - window))
let worst_vbc[79] = vecmax(window * (v(d7_n) - v(xdut.b3_p)) - 10 * (1 - window))
let worst_vce[80] = vecmax(window * (v(xdut.b3_n) - v(xdut.xlb3.eh)) - 10 * (1 - window))
let worst_vbc[80] = vecmax(window * (v(xdut.b3_p) - v(xdut.b3_n)) - 10 * (1 - window))
let worst_vce[81] = vecmax(window * (v(xdut.b3_p) - v(xdut.xlb3.eh)) - 10 * (1 - window))
let worst_vbc[81] = vecmax(window * (v(xdut.b3_n) - v(xdut.b3_p)) - 10 * (1 - window))
let worst_vce[82] = vecmax(window * (v(xdut.xlb3.et) - v(xdut.xlb3.tail)) - 10 * (1 - window))
let worst_vbc[82] = vecmax(window * (v(xdut.s1_n) - v(xdut.xlb3.et)) - 10 * (1 - window))
let worst_vce[83] = vecmax(window * (v(xdut.xlb3.eh) - v(xdut.xlb3.tail)) - 10 * (1 - window))
let worst_vbc[83] = vecmax(window * (v(xdut.s1_p) - v(xdut.xlb3.eh)) - 10 * (1 - window))
let worst_vce[84] = vecmax(window * (v(xdut.h3_n) - v(xdut.xlh3.et)) - 10 * (1 - window))
let worst_vbc[84] = vecmax(window * (v(xdut.b3_p) - v(xdut.h3_n)) - 10 * (1 - window))
let worst_vce[85] = vecmax(window * (v(xdut.h3_p) - v(xdut.xlh3.et)) - 10 * (1 - window))
let worst_vbc[85] = vecmax(window * (v(xdut.b3_n) - v(xdut.h3_p)) - 10 * (1 - window))
let worst_vce[86] = vecmax(window * (v(xdut.h3_n) - v(xdut.xlh3.eh)) - 10 * (1 - window))
let worst_vbc[86] = vecmax(window * (v(xdut.h3_p) - v(xdut.h3_n)) - 10 * (1 - window))
let worst_vce[87] = vecmax(window * (v(xdut.h3_p) - v(xdut.xlh3.eh)) - 10 * (1 - window))
let worst_vbc[87] = vecmax(window * (v(xdut.h3_n) - v(xdut.h3_p)) - 10 * (1 - window))
let worst_vce[88] = vecmax(window * (v(xdut.xlh3.et) - v(xdut.xlh3.tail)) - 10 * (1 - window))
let worst_vbc[88] = vecmax(window * (v(xdut.s1_p) - v(xdut.xlh3.et)) - 10 * (1 - window))
let worst_vce[89] = vecmax(window * (v(xdut.xlh3.eh) - v(xdut.xlh3.tail)) - 10 * (1 - window))
let worst_vbc[89] = vecmax(window * (v(xdut.s1_n) - v(xdut.xlh3.eh)) - 10 * (1 - window))
let worst_vce[90] = vecmax(window * (v(xdut.r3_n) - v(xdut.xm13.ea)) - 10 * (1 - window))
let worst_vbc[90] = vecmax(window * (v(xdut.a3_p) - v(xdut.r3_n)) - 10 * (1 - window))
let worst_vce[91] = vecmax(window * (v(xdut.r3_p) - v(xdut.xm13.ea)) - 10 * (1 - window))
let worst_vbc[91] = vecmax(window * (v(xdut.a3_n) - v(xdut.r3_p)) - 10 * (1 - window))
let worst_vce[92] = vecmax(window * (v(xdut.r3_n) - v(xdut.xm13.eb)) - 10 * (1 - window))
let worst_vbc[92] = vecmax(window * (v(xdut.h3_p) - v(xdut.r3_n)) - 10 * (1 - window))
let worst_vce[93] = vecmax(window * (v(xdut.r3_p) - v(xdut.xm13.eb)) - 10 * (1 - window))
let worst_vbc[93] = vecmax(window * (v(xdut.h3_n) - v(xdut.r3_p)) - 10 * (1 - window))
let worst_vce[94] = vecmax(window * (v(xdut.xm13.ea) - v(xdut.xm13.tail)) - 10 * (1 - window))
let worst_vbc[94] = vecmax(window * (v(xdut.s1_p) - v(xdut.xm13.ea)) - 10 * (1 - window))
let worst_vce[95] = vecmax(window * (v(xdut.xm13.eb) - v(xdut.xm13.tail)) - 10 * (1 - window))
let worst_vbc[95] = vecmax(window * (v(xdut.s1_n) - v(xdut.xm13.eb)) - 10 * (1 - window))
let worst_vce[96] = vecmax(window * (v(xdut.g0_n) - v(xdut.xl20.et)) - 10 * (1 - window))
let worst_vbc[96] = vecmax(window * (v(xdut.r2_p) - v(xdut.g0_n)) - 10 * (1 - window))
let worst_vce[97] = vecmax(window * (v(xdut.g0_p) - v(xdut.xl20.et)) - 10 * (1 - window))
let worst_vbc[97] = vecmax(window * (v(xdut.r2_n) - v(xdut.g0_p)) - 10 * (1 - window))
let worst_vce[98] = vecmax(window * (v(xdut.g0_n) - v(xdut.xl20.eh)) - 10 * (1 - window))
let worst_vbc[98] = vecmax(window * (v(xdut.g0_p) - v(xdut.g0_n)) - 10 * (1 - window))
let worst_vce[99] = vecmax(window * (v(xdut.g0_p) - v(xdut.xl20.eh)) - 10 * (1 - window))
let worst_vbc[99] = vecmax(window * (v(xdut.g0_n) - v(xdut.g0_p)) - 10 * (1 - window))
let worst_vce[100] = vecmax(window * (v(xdut.xl20.et) - v(xdut.xl20.tail)) - 10 * (1 - window))
let worst_vbc[100] = vecmax(window * (v(xdut.s2_p) - v(xdut.xl20.et)) - 10 * (1 - window))
let worst_vce[101] = vecmax(window * (v(xdut.xl20.eh) - v(xdut.xl20.tail)) - 10 * (1 - window))
let worst_vbc[101] = vecmax(window * (v(xdut.s2_n) - v(xdut.xl20.eh)) - 10 * (1 - window))
let worst_vce[102] = vecmax(window * (v(ev_n) - v(xdut.xm20.ea)) - 10 * (1 - window))
let worst_vbc[102] = vecmax(window * (v(xdut.r0_p) - v(ev_n)) - 10 * (1 - window))
let worst_vce[103] = vecmax(window * (v(ev_p) - v(xdut.xm20.ea)) - 10 * (1 - window))
let worst_vbc[103] = vecmax(window * (v(xdut.r0_n) - v(ev_p)) - 10 * (1 - window))
let worst_vce[104] = vecmax(window * (v(ev_n) - v(xdut.xm20.eb)) - 10 * (1 - window))
let worst_vbc[104] = vecmax(window * (v(xdut.g0_p) - v(ev_n)) - 10 * (1 - window))
let worst_vce[105] = vecmax(window * (v(ev_p) - v(xdut.xm20.eb)) - 10 * (1 - window))
let worst_vbc[105] = vecmax(window * (v(xdut.g0_n) - v(ev_p)) - 10 * (1 - window))
let worst_vce[106] = vecmax(window * (v(xdut.xm20.ea) - v(xdut.xm20.tail)) - 10 * (1 - window))
let worst_vbc[106] = vecmax(window * (v(xdut.s2_p) - v(xdut.xm20.ea)) - 10 * (1 - window))
let worst_vce[107] = vecmax(window * (v(xdut.xm20.eb) - v(xdut.xm20.tail)) - 10 * (1 - window))
let worst_vbc[107] = vecmax(window * (v(xdut.s2_n) - v(xdut.xm20.eb)) - 10 * (1 - window))
let worst_vce[108] = vecmax(window * (v(xdut.g1_n) - v(xdut.xl21.et)) - 10 * (1 - window))
let worst_vbc[108] = vecmax(window * (v(xdut.r3_p) - v(xdut.g1_n)) - 10 * (1 - window))
let worst_vce[109] = vecmax(window * (v(xdut.g1_p) - v(xdut.xl21.et)) - 10 * (1 - window))
let worst_vbc[109] = vecmax(window * (v(xdut.r3_n) - v(xdut.g1_p)) - 10 * (1 - window))
let worst_vce[110] = vecmax(window * (v(xdut.g1_n) - v(xdut.xl21.eh)) - 10 * (1 - window))
let worst_vbc[110] = vecmax(window * (v(xdut.g1_p) - v(xdut.g1_n)) - 10 * (1 - window))
let worst_vce[111] = vecmax(window * (v(xdut.g1_p) - v(xdut.xl21.eh)) - 10 * (1 - window))
let worst_vbc[111] = vecmax(window * (v(xdut.g1_n) - v(xdut.g1_p)) - 10 * (1 - window))
let worst_vce[112] = vecmax(window * (v(xdut.xl21.et) - v(xdut.xl21.tail)) - 10 * (1 - window))
let worst_vbc[112] = vecmax(window * (v(xdut.s2_p) - v(xdut.xl21.et)) - 10 * (1 - window))
let worst_vce[113] = vecmax(window * (v(xdut.xl21.eh) - v(xdut.xl21.tail)) - 10 * (1 - window))
let worst_vbc[113] = vecmax(window * (v(xdut.s2_n) - v(xdut.xl21.eh)) - 10 * (1 - window))
let worst_vce[114] = vecmax(window * (v(od_n) - v(xdut.xm21.ea)) - 10 * (1 - window))
let worst_vbc[114] = vecmax(window * (v(xdut.r1_p) - v(od_n)) - 10 * (1 - window))
let worst_vce[115] = vecmax(window * (v(od_p) - v(xdut.xm21.ea)) - 10 * (1 - window))
let worst_vbc[115] = vecmax(window * (v(xdut.r1_n) - v(od_p)) - 10 * (1 - window))
let worst_vce[116] = vecmax(window * (v(od_n) - v(xdut.xm21.eb)) - 10 * (1 - window))
let worst_vbc[116] = vecmax(window * (v(xdut.g1_p) - v(od_n)) - 10 * (1 - window))
let worst_vce[117] = vecmax(window * (v(od_p) - v(xdut.xm21.eb)) - 10 * (1 - window))
let worst_vbc[117] = vecmax(window * (v(xdut.g1_n) - v(od_p)) - 10 * (1 - window))
let worst_vce[118] = vecmax(window * (v(xdut.xm21.ea) - v(xdut.xm21.tail)) - 10 * (1 - window))
let worst_vbc[118] = vecmax(window * (v(xdut.s2_p) - v(xdut.xm21.ea)) - 10 * (1 - window))
let worst_vce[119] = vecmax(window * (v(xdut.xm21.eb) - v(xdut.xm21.tail)) - 10 * (1 - window))
let worst_vbc[119] = vecmax(window * (v(xdut.s2_n) - v(xdut.xm21.eb)) - 10 * (1 - window))
let worst_vce[120] = vecmax(window * (v(vcc_dut) - v(xdut.s1_p)) - 10 * (1 - window))
let worst_vbc[120] = vecmax(window * (v(c1g25_p) - v(vcc_dut)) - 10 * (1 - window))
let worst_vce[121] = vecmax(window * (v(vcc_dut) - v(xdut.s1_n)) - 10 * (1 - window))
let worst_vbc[121] = vecmax(window * (v(c1g25_n) - v(vcc_dut)) - 10 * (1 - window))
let worst_vce[122] = vecmax(window * (v(vcc_dut) - v(xdut.s2_p)) - 10 * (1 - window))
let worst_vbc[122] = vecmax(window * (v(c2g5_p) - v(vcc_dut)) - 10 * (1 - window))
let worst_vce[123] = vecmax(window * (v(vcc_dut) - v(xdut.s2_n)) - 10 * (1 - window))
let worst_vbc[123] = vecmax(window * (v(c2g5_n) - v(vcc_dut)) - 10 * (1 - window))
let tail_vds = vector(24)
let tail_vds[0] = vecmin(window * v(xdut.xla0.tail) + 10 * (1 - window))
let tail_vds[1] = vecmin(window * v(xdut.xlb0.tail) + 10 * (1 - window))
let tail_vds[2] = vecmin(window * v(xdut.xlh0.tail) + 10 * (1 - window))
let tail_vds[3] = vecmin(window * v(xdut.xm10.tail) + 10 * (1 - window))
let tail_vds[4] = vecmin(window * v(xdut.xla1.tail) + 10 * (1 - window))
let tail_vds[5] = vecmin(window * v(xdut.xlb1.tail) + 10 * (1 - window))
let tail_vds[6] = vecmin(window * v(xdut.xlh1.tail) + 10 * (1 - window))
let tail_vds[7] = vecmin(window * v(xdut.xm11.tail) + 10 * (1 - window))
let tail_vds[8] = vecmin(window * v(xdut.xla2.tail) + 10 * (1 - window))
let tail_vds[9] = vecmin(window * v(xdut.xlb2.tail) + 10 * (1 - window))
let tail_vds[10] = vecmin(window * v(xdut.xlh2.tail) + 10 * (1 - window))
let tail_vds[11] = vecmin(window * v(xdut.xm12.tail) + 10 * (1 - window))
let tail_vds[12] = vecmin(window * v(xdut.xla3.tail) + 10 * (1 - window))
let tail_vds[13] = vecmin(window * v(xdut.xlb3.tail) + 10 * (1 - window))
let tail_vds[14] = vecmin(window * v(xdut.xlh3.tail) + 10 * (1 - window))
let tail_vds[15] = vecmin(window * v(xdut.xm13.tail) + 10 * (1 - window))
let tail_vds[16] = vecmin(window * v(xdut.xl20.tail) + 10 * (1 - window))
let tail_vds[17] = vecmin(window * v(xdut.xm20.tail) + 10 * (1 - window))
let tail_vds[18] = vecmin(window * v(xdut.xl21.tail) + 10 * (1 - window))
let tail_vds[19] = vecmin(window * v(xdut.xm21.tail) + 10 * (1 - window))
let tail_vds[20] = vecmin(window * v(xdut.s1_p) + 10 * (1 - window))
let tail_vds[21] = vecmin(window * v(xdut.s1_n) + 10 * (1 - window))
let tail_vds[22] = vecmin(window * v(xdut.s2_p) + 10 * (1 - window))
let tail_vds[23] = vecmin(window * v(xdut.s2_n) + 10 * (1 - window))
let vce_max_v = vecmax(worst_vce)
let vbc_forward_peak_v = vecmax(worst_vbc)
let tail_vds_min_v = vecmin(tail_vds)

print order_errors symbols_checked clock_to_output_max_ps clock_to_output_min_ps
print c2g5_after_c1g25_ps swing_ev_v supply_current_ma
print vce_max_v vbc_forward_peak_v tail_vds_min_v

* ------------------------------------------------------------------------------
* Capture window
* ------------------------------------------------------------------------------
* One run per side. Line k moves its data edges to the k-th tested setup
* (or hold) time from the c1g25 rising edge at the pins, and the figure is
* the smallest tested time from which every larger one is still read back
* correctly. 999 means that none was.

alterparam doff0 = 4.2e-10
alterparam doff1 = 4.1e-10
alterparam doff2 = 4e-10
alterparam doff3 = 3.9e-10
alterparam doff4 = 3.8e-10
alterparam doff5 = 3.7e-10
alterparam doff6 = 3.55e-10
alterparam doff7 = 3.4e-10
reset
run
let tested = vector(8)
let tested[0] = -20
let tested[1] = -10
let tested[2] = 0
let tested[3] = 10
let tested[4] = 20
let tested[5] = 30
let tested[6] = 45
let tested[7] = 60
let diff_ev = v(ev_p) - v(ev_n)
let diff_od = v(od_p) - v(od_n)
let diff_c2 = v(c2g5_p) - v(c2g5_n)
meas tran c2_first when diff_c2=0 rise=1
let line_errors = vector(8) * 0
let word = 0
while word < 5
  let pair = 0
  while pair < 4
    let slot = 4 * word + pair
    let at_time = c2_first + slot * 200p + 120p
    meas tran ev_level find diff_ev at=$&at_time
    meas tran od_level find diff_od at=$&at_time
    let line_errors[2 * pair] = line_errors[2 * pair] + ((ev_level gt 0) ne ev_expected[slot]) + (abs(ev_level) lt 0.1)
    let line_errors[2 * pair + 1] = line_errors[2 * pair + 1] + ((od_level gt 0) ne od_expected[slot]) + (abs(od_level) lt 0.1)
    let pair = pair + 1
  end
  let word = word + 1
end
let passing = 999
let line = 7
while line ge 0
  if line_errors[line] > 0
    break
  end
  let passing = tested[line]
  let line = line - 1
end
let setup_ps = passing
print setup_ps

alterparam doff0 = -4.2e-10
alterparam doff1 = -4.1e-10
alterparam doff2 = -4e-10
alterparam doff3 = -3.9e-10
alterparam doff4 = -3.8e-10
alterparam doff5 = -3.7e-10
alterparam doff6 = -3.55e-10
alterparam doff7 = -3.4e-10
reset
run
let tested = vector(8)
let tested[0] = -20
let tested[1] = -10
let tested[2] = 0
let tested[3] = 10
let tested[4] = 20
let tested[5] = 30
let tested[6] = 45
let tested[7] = 60
let diff_ev = v(ev_p) - v(ev_n)
let diff_od = v(od_p) - v(od_n)
let diff_c2 = v(c2g5_p) - v(c2g5_n)
meas tran c2_first when diff_c2=0 rise=1
let line_errors = vector(8) * 0
let word = 0
while word < 5
  let pair = 0
  while pair < 4
    let slot = 4 * word + pair
    let at_time = c2_first + slot * 200p + 120p
    meas tran ev_level find diff_ev at=$&at_time
    meas tran od_level find diff_od at=$&at_time
    let line_errors[2 * pair] = line_errors[2 * pair] + ((ev_level gt 0) ne ev_expected[slot]) + (abs(ev_level) lt 0.1)
    let line_errors[2 * pair + 1] = line_errors[2 * pair + 1] + ((od_level gt 0) ne od_expected[slot]) + (abs(od_level) lt 0.1)
    let pair = pair + 1
  end
  let word = word + 1
end
let passing = 999
let line = 7
while line ge 0
  if line_errors[line] > 0
    break
  end
  let passing = tested[line]
  let line = line - 1
end
let hold_ps = passing
print hold_ps

* ------------------------------------------------------------------------------
* c2g5 phase margin
* ------------------------------------------------------------------------------
* Order is checked again with c2g5 70 ps early and 70 ps late.

alterparam doff0 = 0
alterparam doff1 = 0
alterparam doff2 = 0
alterparam doff3 = 0
alterparam doff4 = 0
alterparam doff5 = 0
alterparam doff6 = 0
alterparam doff7 = 0
alterparam ck2_phase = 6e-11
reset
run
let tested = vector(8)
let diff_ev = v(ev_p) - v(ev_n)
let diff_od = v(od_p) - v(od_n)
let diff_c2 = v(c2g5_p) - v(c2g5_n)
meas tran c2_first when diff_c2=0 rise=1
let line_errors = vector(8) * 0
let word = 0
while word < 5
  let pair = 0
  while pair < 4
    let slot = 4 * word + pair
    let at_time = c2_first + slot * 200p + 120p
    meas tran ev_level find diff_ev at=$&at_time
    meas tran od_level find diff_od at=$&at_time
    let line_errors[2 * pair] = line_errors[2 * pair] + ((ev_level gt 0) ne ev_expected[slot]) + (abs(ev_level) lt 0.1)
    let line_errors[2 * pair + 1] = line_errors[2 * pair + 1] + ((od_level gt 0) ne od_expected[slot]) + (abs(od_level) lt 0.1)
    let pair = pair + 1
  end
  let word = word + 1
end
let passing = 999
let line = 7
while line ge 0
  if line_errors[line] > 0
    break
  end
  let passing = tested[line]
  let line = line - 1
end
let phase_early_errors = line_errors[0] + line_errors[1] + line_errors[2] + line_errors[3]
let phase_early_errors = phase_early_errors + line_errors[4] + line_errors[5] + line_errors[6] + line_errors[7]
print phase_early_errors

alterparam ck2_phase = 2e-10
reset
run
let tested = vector(8)
let diff_ev = v(ev_p) - v(ev_n)
let diff_od = v(od_p) - v(od_n)
let diff_c2 = v(c2g5_p) - v(c2g5_n)
meas tran c2_first when diff_c2=0 rise=1
let line_errors = vector(8) * 0
let word = 0
while word < 5
  let pair = 0
  while pair < 4
    let slot = 4 * word + pair
    let at_time = c2_first + slot * 200p + 120p
    meas tran ev_level find diff_ev at=$&at_time
    meas tran od_level find diff_od at=$&at_time
    let line_errors[2 * pair] = line_errors[2 * pair] + ((ev_level gt 0) ne ev_expected[slot]) + (abs(ev_level) lt 0.1)
    let line_errors[2 * pair + 1] = line_errors[2 * pair + 1] + ((od_level gt 0) ne od_expected[slot]) + (abs(od_level) lt 0.1)
    let pair = pair + 1
  end
  let word = word + 1
end
let passing = 999
let line = 7
while line ge 0
  if line_errors[line] > 0
    break
  end
  let passing = tested[line]
  let line = line - 1
end
let phase_late_errors = line_errors[0] + line_errors[1] + line_errors[2] + line_errors[3]
let phase_late_errors = phase_late_errors + line_errors[4] + line_errors[5] + line_errors[6] + line_errors[7]
print phase_late_errors

.endc
.end
