blk_clock_rx_cml - clock_rx_cml duty, swing, delay and current
* ==============================================================================
* clock_rx_cml.sp - CML clock receiver block testbench
* ==============================================================================

.option warn=1 maxwarns=20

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
* Pin clocks from 50 ohm, DC-coupled
* ------------------------------------------------------------------------------
* Each source swings vcc - 0.5 V +/- 0.25 V behind 50 ohm, which puts the
* pin at vcc - 0.25 V +/- 0.125 V against the on-die 50 ohm (500 mVppd).
* Edges are 25 ps, and every clock first rises at 200 ps.

vk5_p  sk5_p  vcc pulse(-0.75 -0.25 187.5p 25p 25p 75p  200p)
vk5_n  sk5_n  vcc pulse(-0.25 -0.75 187.5p 25p 25p 75p  200p)
vk2_p  sk2_p  vcc pulse(-0.75 -0.25 187.5p 25p 25p 175p 400p)
vk2_n  sk2_n  vcc pulse(-0.25 -0.75 187.5p 25p 25p 175p 400p)
vk1_p  sk1_p  vcc pulse(-0.75 -0.25 187.5p 25p 25p 375p 800p)
vk1_n  sk1_n  vcc pulse(-0.25 -0.75 187.5p 25p 25p 375p 800p)
rk5_p  sk5_p  ck5g_p   50
rk5_n  sk5_n  ck5g_n   50
rk2_p  sk2_p  ck2g5_p  50
rk2_n  sk2_n  ck2g5_n  50
rk1_p  sk1_p  ck1g25_p 50
rk1_n  sk1_n  ck1g25_n 50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut ck5g_p ck5g_n ck2g5_p ck2g5_n ck1g25_p ck1g25_n c5_p c5_n c2g5_p c2g5_n
+ c1g25_p c1g25_n vbn vbcml vcc_dut 0 clock_rx_cml

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* c5 drives the 5 GHz buffer chain, two npn13G2 Nx=2 bases and 30 fF per
* line. c2g5 and c1g25 drive the clock followers of two serialiser_cml
* instances (1 mA and 0.5 mA each, with their clock lines) and 50 fF of wire.

.subckt buffer_input in_p in_n vcc vss
xra  vcc ca_p vss rppd w=2u l=0.70u
xrb  vcc ca_n vss rppd w=2u l=0.70u
xqa  ca_n in_p ea vss npn13G2 Nx=2
xqb  ca_p in_n ea vss npn13G2 Nx=2
ia   ea vss 2m
xrc  vcc cb_p vss rppd w=2u l=0.70u
xrd  vcc cb_n vss rppd w=2u l=0.70u
xqc  cb_n in_p eb vss npn13G2 Nx=2
xqd  cb_p in_n eb vss npn13G2 Nx=2
ib   eb vss 2m
xw_p in_p vss cparasitic c=30f
xw_n in_n vss cparasitic c=30f
.ends buffer_input

.subckt serialiser_clocks in_p in_n vcc vss current=1m line=40f
xqa  vcc in_p sa_p vss npn13G2 Nx=1
xqb  vcc in_n sa_n vss npn13G2 Nx=1
ia_p sa_p vss {current}
ia_n sa_n vss {current}
ca_p sa_p vss {line + 80f}
ca_n sa_n vss {line + 80f}
xqc  vcc in_p sb_p vss npn13G2 Nx=1
xqd  vcc in_n sb_n vss npn13G2 Nx=1
ib_p sb_p vss {current}
ib_n sb_n vss {current}
cb_p sb_p vss {line + 80f}
cb_n sb_n vss {line + 80f}
xw_p in_p vss cparasitic c=50f
xw_n in_n vss cparasitic c=50f
.ends serialiser_clocks

xl5 c5_p c5_n vcc 0 buffer_input
xl2 c2g5_p c2g5_n vcc 0 serialiser_clocks current=0.5m line=20f
xl1 c1g25_p c1g25_n vcc 0 serialiser_clocks current=1m line=40f

.tran 0.5p 4.2n

.control
set noaskquit
run
let pin5  = v(ck5g_p) - v(ck5g_n)
let pin2  = v(ck2g5_p) - v(ck2g5_n)
let pin1  = v(ck1g25_p) - v(ck1g25_n)
let out5  = v(c5_p) - v(c5_n)
let out2  = v(c2g5_p) - v(c2g5_n)
let out1  = v(c1g25_p) - v(c1g25_n)
let window = time ge 1.0n

* duty, from 1 ns on
meas tran r5a when out5=0 rise=6
meas tran f5a when out5=0 fall=6
meas tran r5b when out5=0 rise=16
let duty_c5_pct = 100 * (f5a - r5a) / ((r5b - r5a) / 10)
meas tran r2a when out2=0 rise=3
meas tran f2a when out2=0 fall=3
meas tran r2b when out2=0 rise=8
let duty_c2g5_pct = 100 * (f2a - r2a) / ((r2b - r2a) / 5)
meas tran r1a when out1=0 rise=2
meas tran f1a when out1=0 fall=2
meas tran r1b when out1=0 rise=4
let duty_c1g25_pct = 100 * (f1a - r1a) / ((r1b - r1a) / 2)

* pin to output delay, rising and falling
meas tran d5r trig pin5 val=0 rise=6 targ out5 val=0 rise=6
meas tran d5f trig pin5 val=0 fall=6 targ out5 val=0 fall=6
meas tran d2r trig pin2 val=0 rise=3 targ out2 val=0 rise=3
meas tran d2f trig pin2 val=0 fall=3 targ out2 val=0 fall=3
meas tran d1r trig pin1 val=0 rise=2 targ out1 val=0 rise=2
meas tran d1f trig pin1 val=0 fall=2 targ out1 val=0 fall=2
let delay_c5_ps    = 1e12 * (d5r + d5f) / 2
let delay_c2g5_ps  = 1e12 * (d2r + d2f) / 2
let delay_c1g25_ps = 1e12 * (d1r + d1f) / 2

* swing, single-ended
meas tran c5_high max v(c5_p) from=1n to=4.2n
meas tran c5_low  min v(c5_p) from=1n to=4.2n
meas tran c1_high max v(c1g25_p) from=1n to=4.2n
meas tran c1_low  min v(c1g25_p) from=1n to=4.2n
let swing_c5_v    = c5_high - c5_low
let swing_c1g25_v = c1_high - c1_low

* current without the pin terminations
let pins = (v(ck5g_p) - v(sk5_p) + v(ck5g_n) - v(sk5_n) + v(ck2g5_p) - v(sk2_p)) / 50
let pins = pins + (v(ck2g5_n) - v(sk2_n) + v(ck1g25_p) - v(sk1_p) + v(ck1g25_n) - v(sk1_n)) / 50
let receivers = i(vdut) - pins
meas tran receiver_avg avg receivers from=1n to=4.2n
meas tran supply_avg avg i(vdut) from=1n to=4.2n
let receiver_current_ma = 1e3 * receiver_avg
let supply_current_ma   = 1e3 * supply_avg

* npn VCE, forward VBC and the lowest tail VDS
let worst_vce = vector(6)
let worst_vce[0] = vecmax(window * (v(c5_n) - v(xdut.e5)) - 10 * (1 - window))
let worst_vce[1] = vecmax(window * (v(c5_p) - v(xdut.e5)) - 10 * (1 - window))
let worst_vce[2] = vecmax(window * (v(c2g5_n) - v(xdut.e2)) - 10 * (1 - window))
let worst_vce[3] = vecmax(window * (v(c2g5_p) - v(xdut.e2)) - 10 * (1 - window))
let worst_vce[4] = vecmax(window * (v(c1g25_n) - v(xdut.e1)) - 10 * (1 - window))
let worst_vce[5] = vecmax(window * (v(c1g25_p) - v(xdut.e1)) - 10 * (1 - window))
let tail_vds = vector(3)
let tail_vds[0] = vecmin(window * v(xdut.e5) + 10 * (1 - window))
let tail_vds[1] = vecmin(window * v(xdut.e2) + 10 * (1 - window))
let tail_vds[2] = vecmin(window * v(xdut.e1) + 10 * (1 - window))
let tail_vds_min_v = vecmin(tail_vds)
let vce_max_v = vecmax(worst_vce)
let worst_vbc = vector(6)
let worst_vbc[0] = vecmax(window * (v(ck5g_p) - v(c5_n)) - 10 * (1 - window))
let worst_vbc[1] = vecmax(window * (v(ck5g_n) - v(c5_p)) - 10 * (1 - window))
let worst_vbc[2] = vecmax(window * (v(ck2g5_p) - v(c2g5_n)) - 10 * (1 - window))
let worst_vbc[3] = vecmax(window * (v(ck2g5_n) - v(c2g5_p)) - 10 * (1 - window))
let worst_vbc[4] = vecmax(window * (v(ck1g25_p) - v(c1g25_n)) - 10 * (1 - window))
let worst_vbc[5] = vecmax(window * (v(ck1g25_n) - v(c1g25_p)) - 10 * (1 - window))
let vbc_forward_peak_v = vecmax(worst_vbc)

print duty_c5_pct duty_c2g5_pct duty_c1g25_pct
print delay_c5_ps delay_c2g5_ps delay_c1g25_ps
print swing_c5_v swing_c1g25_v receiver_current_ma supply_current_ma
print vce_max_v vbc_forward_peak_v tail_vds_min_v
.endc
.end
