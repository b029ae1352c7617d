blk_gray_decoder - gray_decoder delays, swing and current
* ==============================================================================
* gray_decoder.sp - Gray decoder block testbench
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
* Inputs from 50 ohm, 5 Gb/s
* ------------------------------------------------------------------------------
* Levels 0 0 0 1 2 3 0 2 1 3 1 0 3 2 0 0 from 0.4 ns, which holds every
* step between two levels once. Edges are 25 ps, 0 to 100%.

vs_msb_p smsb_p vcc pwl(0p -0.25 1187.5p -0.25 1212.5p 0 1587.5p 0 1612.5p -0.25 1787.5p -0.25
+ 1812.5p 0 1987.5p 0 2012.5p -0.25 2187.5p -0.25 2212.5p 0 2387.5p 0
+ 2412.5p -0.25 2787.5p -0.25 2812.5p 0 3187.5p 0 3212.5p -0.25)
vs_msb_n smsb_n vcc pwl(0p 0 1187.5p 0 1212.5p -0.25 1587.5p -0.25 1612.5p 0 1787.5p 0
+ 1812.5p -0.25 1987.5p -0.25 2012.5p 0 2187.5p 0 2212.5p -0.25 2387.5p -0.25
+ 2412.5p 0 2787.5p 0 2812.5p -0.25 3187.5p -0.25 3212.5p 0)
vs_lsb_p slsb_p vcc pwl(0p -0.25 987.5p -0.25 1012.5p 0 1387.5p 0 1412.5p -0.25 1787.5p -0.25
+ 1812.5p 0 2187.5p 0 2212.5p -0.25 2387.5p -0.25 2412.5p 0 2587.5p 0
+ 2612.5p -0.25 2987.5p -0.25 3012.5p 0 3187.5p 0 3212.5p -0.25)
vs_lsb_n slsb_n vcc pwl(0p 0 987.5p 0 1012.5p -0.25 1387.5p -0.25 1412.5p 0 1787.5p 0
+ 1812.5p -0.25 2187.5p -0.25 2212.5p 0 2387.5p 0 2412.5p -0.25 2587.5p -0.25
+ 2612.5p 0 2987.5p 0 3012.5p -0.25 3187.5p -0.25 3212.5p 0)
rmsb_p smsb_p msb_p 50
rmsb_n smsb_n msb_n 50
rlsb_p slsb_p lsb_p 50
rlsb_n slsb_n lsb_n 50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut msb_p msb_n lsb_p lsb_n t1_p t1_n t2_p t2_n t3_p t3_n vbn vbcml vcc_dut 0
+ gray_decoder

* ------------------------------------------------------------------------------
* Retiming latch inputs
* ------------------------------------------------------------------------------
* Two npn13G2 Nx=2 bases and 20 fF of wire on every output line.

.subckt latch_input in_p in_n vcc vss
xra  vcc ca_p vss rppd w=2u l=0.82u
xrb  vcc ca_n vss rppd w=2u l=0.82u
xqa  ca_n in_p ea vss npn13G2 Nx=2
xqb  ca_p in_n ea vss npn13G2 Nx=2
ia   ea vss 2m
xrc  vcc cb_p vss rppd w=2u l=0.82u
xrd  vcc cb_n vss rppd w=2u l=0.82u
xqc  cb_n in_p eb vss npn13G2 Nx=2
xqd  cb_p in_n eb vss npn13G2 Nx=2
ib   eb vss 2m
xw_p in_p vss cparasitic c=20f
xw_n in_n vss cparasitic c=20f
.ends latch_input

xl1 t1_p t1_n vcc 0 latch_input
xl2 t2_p t2_n vcc 0 latch_input
xl3 t3_p t3_n vcc 0 latch_input

* ------------------------------------------------------------------------------
* Delays, input crossing to output crossing
* ------------------------------------------------------------------------------
* Names read dAB_tK: output tK on the step from level A to level B.

.tran 0.5p 3.6n

.control
set noaskquit
run

* delays
let diff_msb = v(msb_p) - v(msb_n)
let diff_lsb = v(lsb_p) - v(lsb_n)
let diff_t1 = v(t1_p) - v(t1_n)
let diff_t2 = v(t2_p) - v(t2_n)
let diff_t3 = v(t3_p) - v(t3_n)
meas tran d01_t1  trig diff_lsb val=0 td=940p cross=1 targ diff_t1 val=0 td=940p cross=1
meas tran d12_t2  trig diff_msb val=0 td=1140p cross=1 targ diff_t2 val=0 td=1140p cross=1
meas tran d23_t3  trig diff_lsb val=0 td=1340p cross=1 targ diff_t3 val=0 td=1340p cross=1
meas tran d30_t1  trig diff_msb val=0 td=1540p cross=1 targ diff_t1 val=0 td=1540p cross=1
meas tran d30_t2  trig diff_msb val=0 td=1540p cross=1 targ diff_t2 val=0 td=1540p cross=1
meas tran d30_t3  trig diff_msb val=0 td=1540p cross=1 targ diff_t3 val=0 td=1540p cross=1
meas tran d02_t1  trig diff_msb val=0 td=1740p cross=1 targ diff_t1 val=0 td=1740p cross=1
meas tran d02_t2  trig diff_msb val=0 td=1740p cross=1 targ diff_t2 val=0 td=1740p cross=1
meas tran d21_t2  trig diff_msb val=0 td=1940p cross=1 targ diff_t2 val=0 td=1940p cross=1
meas tran d13_t2  trig diff_msb val=0 td=2140p cross=1 targ diff_t2 val=0 td=2140p cross=1
meas tran d13_t3  trig diff_msb val=0 td=2140p cross=1 targ diff_t3 val=0 td=2140p cross=1
meas tran d31_t2  trig diff_msb val=0 td=2340p cross=1 targ diff_t2 val=0 td=2340p cross=1
meas tran d31_t3  trig diff_msb val=0 td=2340p cross=1 targ diff_t3 val=0 td=2340p cross=1
meas tran d10_t1  trig diff_lsb val=0 td=2540p cross=1 targ diff_t1 val=0 td=2540p cross=1
meas tran d03_t1  trig diff_msb val=0 td=2740p cross=1 targ diff_t1 val=0 td=2740p cross=1
meas tran d03_t2  trig diff_msb val=0 td=2740p cross=1 targ diff_t2 val=0 td=2740p cross=1
meas tran d03_t3  trig diff_msb val=0 td=2740p cross=1 targ diff_t3 val=0 td=2740p cross=1
meas tran d32_t3  trig diff_lsb val=0 td=2940p cross=1 targ diff_t3 val=0 td=2940p cross=1
meas tran d20_t1  trig diff_msb val=0 td=3140p cross=1 targ diff_t1 val=0 td=3140p cross=1
meas tran d20_t2  trig diff_msb val=0 td=3140p cross=1 targ diff_t2 val=0 td=3140p cross=1

* delay groups
let t1_delays   = vector(6)
let t2_delays   = vector(8)
let t3_delays   = vector(6)
let step_delays = vector(6)
let t1_delays[0] = d01_t1
let t1_delays[1] = d30_t1
let t1_delays[2] = d02_t1
let t1_delays[3] = d10_t1
let t1_delays[4] = d03_t1
let t1_delays[5] = d20_t1
let t2_delays[0] = d12_t2
let t2_delays[1] = d30_t2
let t2_delays[2] = d02_t2
let t2_delays[3] = d21_t2
let t2_delays[4] = d13_t2
let t2_delays[5] = d31_t2
let t2_delays[6] = d03_t2
let t2_delays[7] = d20_t2
let t3_delays[0] = d23_t3
let t3_delays[1] = d30_t3
let t3_delays[2] = d13_t3
let t3_delays[3] = d31_t3
let t3_delays[4] = d03_t3
let t3_delays[5] = d32_t3
let step_delays[0] = d01_t1
let step_delays[1] = d12_t2
let step_delays[2] = d23_t3
let step_delays[3] = d21_t2
let step_delays[4] = d10_t1
let step_delays[5] = d32_t3

let delay_t1_max_ps   = 1e12 * vecmax(t1_delays)
let delay_t1_min_ps   = 1e12 * vecmin(t1_delays)
let delay_t2_max_ps   = 1e12 * vecmax(t2_delays)
let delay_t2_min_ps   = 1e12 * vecmin(t2_delays)
let delay_t3_max_ps   = 1e12 * vecmax(t3_delays)
let delay_t3_min_ps   = 1e12 * vecmin(t3_delays)
let step_delay_max_ps = 1e12 * vecmax(step_delays)
let step_delay_min_ps = 1e12 * vecmin(step_delays)
let step_delay_spread_ps = step_delay_max_ps - step_delay_min_ps
let all_delays = vector(20)
let all_delays[0] = d01_t1
let all_delays[1] = d12_t2
let all_delays[2] = d23_t3
let all_delays[3] = d30_t1
let all_delays[4] = d30_t2
let all_delays[5] = d30_t3
let all_delays[6] = d02_t1
let all_delays[7] = d02_t2
let all_delays[8] = d21_t2
let all_delays[9] = d13_t2
let all_delays[10] = d13_t3
let all_delays[11] = d31_t2
let all_delays[12] = d31_t3
let all_delays[13] = d10_t1
let all_delays[14] = d03_t1
let all_delays[15] = d03_t2
let all_delays[16] = d03_t3
let all_delays[17] = d32_t3
let all_delays[18] = d20_t1
let all_delays[19] = d20_t2
let delay_max_ps = 1e12 * vecmax(all_delays)
let delay_min_ps = 1e12 * vecmin(all_delays)
let delay_spread_ps = delay_max_ps - delay_min_ps

* glitches
* Every output must cross zero exactly as often as the level map asks.
let window = time ge 0.8n
let sign1 = diff_t1 gt 0
let sign2 = diff_t2 gt 0
let sign3 = diff_t3 gt 0
let points = length(time)
let crossings1 = 0
let crossings2 = 0
let crossings3 = 0
let index = 1
while index < points
  if window[index] > 0
    let crossings1 = crossings1 + abs(sign1[index] - sign1[index - 1])
    let crossings2 = crossings2 + abs(sign2[index] - sign2[index - 1])
    let crossings3 = crossings3 + abs(sign3[index] - sign3[index - 1])
  end
  let index = index + 1
end
let extra_crossings = crossings1 - 6 + crossings2 - 8 + crossings3 - 6

* swing and current
meas tran t1_high max v(t1_p) from=0.8n to=3.6n
meas tran t1_low  min v(t1_p) from=0.8n to=3.6n
meas tran t3_high max v(t3_n) from=0.8n to=3.6n
meas tran t3_low  min v(t3_n) from=0.8n to=3.6n
let swing_t1_v = t1_high - t1_low
let swing_t3_v = t3_high - t3_low
meas tran supply_avg avg i(vdut) from=0.8n to=3.6n
let supply_current_ma = 1e3 * supply_avg

* npn VCE and forward VBC
let worst_vce = vector(18)
let worst_vce[0] = vecmax(window * (v(vcc_dut) - v(xdut.ls_p)) - 10 * (1 - window))
let worst_vce[1] = vecmax(window * (v(vcc_dut) - v(xdut.ls_n)) - 10 * (1 - window))
let worst_vce[2] = vecmax(window * (v(t1_n) - v(xdut.u1)) - 10 * (1 - window))
let worst_vce[3] = vecmax(window * (v(t1_p) - v(xdut.u1)) - 10 * (1 - window))
let worst_vce[4] = vecmax(window * (v(t1_n) - v(xdut.c1)) - 10 * (1 - window))
let worst_vce[5] = vecmax(window * (v(xdut.c1) - v(xdut.e1)) - 10 * (1 - window))
let worst_vce[6] = vecmax(window * (v(xdut.u1) - v(xdut.e1)) - 10 * (1 - window))
let worst_vce[7] = vecmax(window * (v(t2_n) - v(xdut.u2a)) - 10 * (1 - window))
let worst_vce[8] = vecmax(window * (v(t2_p) - v(xdut.u2a)) - 10 * (1 - window))
let worst_vce[9] = vecmax(window * (v(t2_n) - v(xdut.u2b)) - 10 * (1 - window))
let worst_vce[10] = vecmax(window * (v(t2_p) - v(xdut.u2b)) - 10 * (1 - window))
let worst_vce[11] = vecmax(window * (v(xdut.u2a) - v(xdut.e2)) - 10 * (1 - window))
let worst_vce[12] = vecmax(window * (v(xdut.u2b) - v(xdut.e2)) - 10 * (1 - window))
let worst_vce[13] = vecmax(window * (v(t3_n) - v(xdut.u3)) - 10 * (1 - window))
let worst_vce[14] = vecmax(window * (v(t3_p) - v(xdut.u3)) - 10 * (1 - window))
let worst_vce[15] = vecmax(window * (v(t3_p) - v(xdut.c3)) - 10 * (1 - window))
let worst_vce[16] = vecmax(window * (v(xdut.c3) - v(xdut.e3)) - 10 * (1 - window))
let worst_vce[17] = vecmax(window * (v(xdut.u3) - v(xdut.e3)) - 10 * (1 - window))
let vce_max_v = vecmax(worst_vce)
let worst_vbc = vector(14)
let worst_vbc[0] = vecmax(window * (v(msb_p) - v(t1_n)) - 10 * (1 - window))
let worst_vbc[1] = vecmax(window * (v(msb_n) - v(t1_p)) - 10 * (1 - window))
let worst_vbc[2] = vecmax(window * (v(vcc_dut) - v(t1_n)) - 10 * (1 - window))
let worst_vbc[3] = vecmax(window * (v(msb_p) - v(t2_n)) - 10 * (1 - window))
let worst_vbc[4] = vecmax(window * (v(msb_n) - v(t2_p)) - 10 * (1 - window))
let worst_vbc[5] = vecmax(window * (v(msb_p) - v(t3_n)) - 10 * (1 - window))
let worst_vbc[6] = vecmax(window * (v(msb_n) - v(t3_p)) - 10 * (1 - window))
let worst_vbc[7] = vecmax(window * (v(vcc_dut) - v(t3_p)) - 10 * (1 - window))
let worst_vbc[8] = vecmax(window * (v(xdut.ls_p) - v(xdut.c1)) - 10 * (1 - window))
let worst_vbc[9] = vecmax(window * (v(xdut.ls_n) - v(xdut.u1)) - 10 * (1 - window))
let worst_vbc[10] = vecmax(window * (v(xdut.ls_p) - v(xdut.u2a)) - 10 * (1 - window))
let worst_vbc[11] = vecmax(window * (v(xdut.ls_n) - v(xdut.u2b)) - 10 * (1 - window))
let worst_vbc[12] = vecmax(window * (v(xdut.ls_p) - v(xdut.c3)) - 10 * (1 - window))
let worst_vbc[13] = vecmax(window * (v(xdut.ls_n) - v(xdut.u3)) - 10 * (1 - window))
let vbc_forward_peak_v = vecmax(worst_vbc)
let tail_vds = vector(5)
let tail_vds[0] = vecmin(window * v(xdut.e1) + 10 * (1 - window))
let tail_vds[1] = vecmin(window * v(xdut.e2) + 10 * (1 - window))
let tail_vds[2] = vecmin(window * v(xdut.e3) + 10 * (1 - window))
let tail_vds[3] = vecmin(window * v(xdut.ls_p) + 10 * (1 - window))
let tail_vds[4] = vecmin(window * v(xdut.ls_n) + 10 * (1 - window))
let tail_vds_min_v = vecmin(tail_vds)

print delay_t1_max_ps delay_t1_min_ps delay_t2_max_ps delay_t2_min_ps
print delay_t3_max_ps delay_t3_min_ps delay_max_ps delay_min_ps delay_spread_ps
print step_delay_max_ps step_delay_min_ps step_delay_spread_ps extra_crossings
print swing_t1_v swing_t3_v supply_current_ma vce_max_v vbc_forward_peak_v tail_vds_min_v
.endc
.end
