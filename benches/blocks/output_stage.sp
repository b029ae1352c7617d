blk_output_stage - output stage block testbench
* ==============================================================================
* output_stage.sp - output stage block testbench
* ==============================================================================

.include benches/blocks/fixture.inc

* The shunt conductance helps the operating point of the held latches.
.option rshunt=1e10 warn=1 maxwarns=20

.param tapc=0 trimc=8 tdat=50p

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vbench vbench 0     {vcc}
lfeed  vbench vfeed 1n
rfeed  vfeed  vdie  0.2
xcdec  vdie   0     cap_cmim w=100u l=100u m=7
xcdmp  vdie   vdmp  cap_cmim w=100u l=100u m=13
xrdmp  vdmp   0     0 rppd w=100u l=0.5u
vsense vdie   vblk  0
vvdd   vdd    0     {vdd}
xbn    vbn    vbench 0 fixture_vbn
xbc    vbcml  vbench 0 fixture_vbcml

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------

vtap0  tap0  0 {vdd*(floor(tapc/1)%2)}
vtap1  tap1  0 {vdd*(floor(tapc/2)%2)}
vtap2  tap2  0 {vdd*(floor(tapc/4)%2)}
vtrim1_0 trim1_0 0 {vdd*(floor(trimc/1)%2)}
vtrim1_1 trim1_1 0 {vdd*(floor(trimc/2)%2)}
vtrim1_2 trim1_2 0 {vdd*(floor(trimc/4)%2)}
vtrim1_3 trim1_3 0 {vdd*(floor(trimc/8)%2)}
vtrim1_4 trim1_4 0 {vdd*(floor(trimc/16)%2)}
vtrim2_0 trim2_0 0 {vdd*(floor(trimc/1)%2)}
vtrim2_1 trim2_1 0 {vdd*(floor(trimc/2)%2)}
vtrim2_2 trim2_2 0 {vdd*(floor(trimc/4)%2)}
vtrim2_3 trim2_3 0 {vdd*(floor(trimc/8)%2)}
vtrim2_4 trim2_4 0 {vdd*(floor(trimc/16)%2)}
vtrim3_0 trim3_0 0 {vdd*(floor(trimc/1)%2)}
vtrim3_1 trim3_1 0 {vdd*(floor(trimc/2)%2)}
vtrim3_2 trim3_2 0 {vdd*(floor(trimc/4)%2)}
vtrim3_3 trim3_3 0 {vdd*(floor(trimc/8)%2)}
vtrim3_4 trim3_4 0 {vdd*(floor(trimc/16)%2)}

* ------------------------------------------------------------------------------
* Clock and data, 50 ohm CML sources with 25 ps edges
* ------------------------------------------------------------------------------
* Symbols: four each of levels 0, 1, 2 and 3, then 0 1 0 2 0 3 1 3 2 1 2 3 0
* and three more 0, which holds every level and makes every transition. Even
* symbols take the e inputs and odd ones the o inputs, a pair every 200 ps.

vc5p   c5_src_p 0 pulse({vcc-0.3} {vcc} 187.5p 25p 25p 75p 200p)
vc5n   c5_src_n 0 pulse({vcc} {vcc-0.3} 187.5p 25p 25p 75p 200p)
rc5p   c5_src_p c5_p 50
rc5n   c5_src_n c5_n 50

vt1ep t1e_src_p 0 pwl(0p {vcc-0.3} 387.5p {vcc-0.3} 412.5p {vcc} 1587.5p {vcc} 1612.5p {vcc-0.3} 2187.5p {vcc-0.3} 2212.5p {vcc} 2787.5p {vcc} 2812.5p {vcc-0.3}) td={tdat}
vt1en t1e_src_n 0 pwl(0p {vcc} 387.5p {vcc} 412.5p {vcc-0.3} 1587.5p {vcc-0.3} 1612.5p {vcc} 2187.5p {vcc} 2212.5p {vcc-0.3} 2787.5p {vcc-0.3} 2812.5p {vcc}) td={tdat}
rt1ep t1e_src_p t1e_p 50
rt1en t1e_src_n t1e_n 50
vt1op t1o_src_p 0 pwl(0p {vcc-0.3} 387.5p {vcc-0.3} 412.5p {vcc} 2787.5p {vcc} 2812.5p {vcc-0.3}) td={tdat}
vt1on t1o_src_n 0 pwl(0p {vcc} 387.5p {vcc} 412.5p {vcc-0.3} 2787.5p {vcc-0.3} 2812.5p {vcc}) td={tdat}
rt1op t1o_src_p t1o_p 50
rt1on t1o_src_n t1o_n 50
vt2ep t2e_src_p 0 pwl(0p {vcc-0.3} 787.5p {vcc-0.3} 812.5p {vcc} 1587.5p {vcc} 1612.5p {vcc-0.3} 2387.5p {vcc-0.3} 2412.5p {vcc} 2787.5p {vcc} 2812.5p {vcc-0.3}) td={tdat}
vt2en t2e_src_n 0 pwl(0p {vcc} 787.5p {vcc} 812.5p {vcc-0.3} 1587.5p {vcc-0.3} 1612.5p {vcc} 2387.5p {vcc} 2412.5p {vcc-0.3} 2787.5p {vcc-0.3} 2812.5p {vcc}) td={tdat}
rt2ep t2e_src_p t2e_p 50
rt2en t2e_src_n t2e_n 50
vt2op t2o_src_p 0 pwl(0p {vcc-0.3} 787.5p {vcc-0.3} 812.5p {vcc} 1587.5p {vcc} 1612.5p {vcc-0.3} 1787.5p {vcc-0.3} 1812.5p {vcc} 2387.5p {vcc} 2412.5p {vcc-0.3} 2587.5p {vcc-0.3} 2612.5p {vcc} 2787.5p {vcc} 2812.5p {vcc-0.3}) td={tdat}
vt2on t2o_src_n 0 pwl(0p {vcc} 787.5p {vcc} 812.5p {vcc-0.3} 1587.5p {vcc-0.3} 1612.5p {vcc} 1787.5p {vcc} 1812.5p {vcc-0.3} 2387.5p {vcc-0.3} 2412.5p {vcc} 2587.5p {vcc} 2612.5p {vcc-0.3} 2787.5p {vcc-0.3} 2812.5p {vcc}) td={tdat}
rt2op t2o_src_p t2o_p 50
rt2on t2o_src_n t2o_n 50
vt3ep t3e_src_p 0 pwl(0p {vcc-0.3} 1187.5p {vcc-0.3} 1212.5p {vcc} 1587.5p {vcc} 1612.5p {vcc-0.3}) td={tdat}
vt3en t3e_src_n 0 pwl(0p {vcc} 1187.5p {vcc} 1212.5p {vcc-0.3} 1587.5p {vcc-0.3} 1612.5p {vcc}) td={tdat}
rt3ep t3e_src_p t3e_p 50
rt3en t3e_src_n t3e_n 50
vt3op t3o_src_p 0 pwl(0p {vcc-0.3} 1187.5p {vcc-0.3} 1212.5p {vcc} 1587.5p {vcc} 1612.5p {vcc-0.3} 1987.5p {vcc-0.3} 2012.5p {vcc} 2387.5p {vcc} 2412.5p {vcc-0.3} 2587.5p {vcc-0.3} 2612.5p {vcc} 2787.5p {vcc} 2812.5p {vcc-0.3}) td={tdat}
vt3on t3o_src_n 0 pwl(0p {vcc} 1187.5p {vcc} 1212.5p {vcc-0.3} 1587.5p {vcc-0.3} 1612.5p {vcc} 1987.5p {vcc} 2012.5p {vcc-0.3} 2387.5p {vcc-0.3} 2412.5p {vcc} 2587.5p {vcc} 2612.5p {vcc-0.3} 2787.5p {vcc-0.3} 2812.5p {vcc}) td={tdat}
rt3op t3o_src_p t3o_p 50
rt3on t3o_src_n t3o_n 50

* ------------------------------------------------------------------------------
* Block
* ------------------------------------------------------------------------------

xdut t1e_p t1e_n t2e_p t2e_n t3e_p t3e_n t1o_p t1o_n t2o_p t2o_n t3o_p t3o_n c5_p c5_n
+ tap0 tap1 tap2 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2
+ trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 vbn vbcml padp padn
+ vblk vdd 0 output_stage

* ------------------------------------------------------------------------------
* Pads, line and receiver
* ------------------------------------------------------------------------------
* Kit ESD diodes give about 50 fF, so the pad estimate adds 150 fF.

xesdp1 vdie padp 0 diodevdd_2kv
xesdp2 vdie padp 0 diodevss_2kv
xcpadp padp 0 cparasitic c=150f
tlinep padp 0 farp 0 z0=50 td=50p
cfarp  farp 0 200f
rfarp  farp vboard 50
xesdn1 vdie padn 0 diodevdd_2kv
xesdn2 vdie padn 0 diodevss_2kv
xcpadn padn 0 cparasitic c=150f
tlinen padn 0 farn 0 z0=50 td=50p
cfarn  farn 0 200f
rfarn  farn vboard 50
vboard vboard 0 {vcc}

.control

* ------------------------------------------------------------------------------
* Currents at tap 0 and tap 7
* ------------------------------------------------------------------------------

op
let main1_ma = 1e3*(@n.xdut.xmc1.nsg13_hv_nmos[ids])
let main2_ma = 1e3*(@n.xdut.xmc2.nsg13_hv_nmos[ids])
let main3_ma = 1e3*(@n.xdut.xmc3.nsg13_hv_nmos[ids])
let dummy_tap0_ma = 1e3*@n.xdut.xmdc.nsg13_hv_nmos[ids]
let block_op_tap0_ma = 1e3*i(vsense)
let vcas_v = v(xdut.vcas)
let tail_main_v = v(xdut.tm1)
let source_vds_v = v(xdut.ms1)
print main1_ma
print main2_ma
print main3_ma
print dummy_tap0_ma block_op_tap0_ma vcas_v tail_main_v source_vds_v
alterparam tapc=7
reset
op
let tapcell1_ma = 1e3*(@n.xdut.xmt1.nsg13_hv_nmos[ids])
let tapcell2_ma = 1e3*(@n.xdut.xmt2.nsg13_hv_nmos[ids])
let tapcell3_ma = 1e3*(@n.xdut.xmt3.nsg13_hv_nmos[ids])
let dummy_tap7_ma = 1e3*@n.xdut.xmdc.nsg13_hv_nmos[ids]
let block_op_tap7_ma = 1e3*i(vsense)
print tapcell1_ma
print tapcell2_ma
print tapcell3_ma
print dummy_tap7_ma block_op_tap7_ma

* ------------------------------------------------------------------------------
* Pattern at tap 0 and tap 7
* ------------------------------------------------------------------------------
* The far-end crossing after the held level 3 marks the boundary of symbols
* 15 and 16, and every symbol is read over the middle 30 ps from there.

compose sent values 0 0 0 0 1 1 1 1 2 2 2 2 3 3 3 3 0 1 0 2 0 3 1 3 2 1 2 3 0 0 0 0
set sentlist = "0 0 0 0 1 1 1 1 2 2 2 2 3 3 3 3 0 1 0 2 0 3 1 3 2 1 2 3 0 0 0 0"

alterparam tapc=0
reset
tran 1p 3.6n
let vce_worst = 0
let vbc_worst = -1
let x = vecmax(v(padp)-v(xdut.xm1.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xm1.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xm1.xa)-v(xdut.tm1))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xm1.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xm1.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xm1.xb)-v(xdut.tm1))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xt1.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xt1.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xt1.xa)-v(xdut.tt1))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xt1.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xt1.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xt1.xb)-v(xdut.tt1))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xm2.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xm2.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xm2.xa)-v(xdut.tm2))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xm2.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xm2.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xm2.xb)-v(xdut.tm2))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xt2.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xt2.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xt2.xa)-v(xdut.tt2))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xt2.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xt2.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xt2.xb)-v(xdut.tt2))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xm3.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xm3.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xm3.xa)-v(xdut.tm3))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xm3.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xm3.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xm3.xb)-v(xdut.tm3))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xt3.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xt3.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xt3.xa)-v(xdut.tt3))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xt3.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xt3.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xt3.xb)-v(xdut.tt3))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.dl)-v(xdut.dx))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.dx)-v(xdut.dt))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.mc1_p)-v(xdut.xm1.xa))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.mc1_n)-v(xdut.xm1.xb))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.tc1_p)-v(xdut.xt1.xa))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.tc1_n)-v(xdut.xt1.xb))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.e1_p)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.e1_n)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.o1_p)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.o1_n)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.ep1_p)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.ep1_n)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.op1_p)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.op1_n)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.mc2_p)-v(xdut.xm2.xa))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.mc2_n)-v(xdut.xm2.xb))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.tc2_p)-v(xdut.xt2.xa))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.tc2_n)-v(xdut.xt2.xb))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.e2_p)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.e2_n)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.o2_p)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.o2_n)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.ep2_p)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.ep2_n)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.op2_p)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.op2_n)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.mc3_p)-v(xdut.xm3.xa))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.mc3_n)-v(xdut.xm3.xb))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.tc3_p)-v(xdut.xt3.xa))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.tc3_n)-v(xdut.xt3.xb))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.e3_p)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.e3_n)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.o3_p)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.o3_n)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.ep3_p)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.ep3_n)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.op3_p)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.op3_n)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.vckdc)-v(xdut.dx))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.vdh)-v(xdut.dl))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let tail_min_v = vecmin(v(xdut.tm1))
set vce_run = "$&vce_worst"
set vbc_run = "$&vbc_worst"
linearize v(farp) v(farn) v(padp) v(padn) i(vsense)
let vd = v(farp) - v(farn)
let vp = v(padp) - v(padn)
let idie = 1e3*i(vsense)
meas tran boundary when vd=0 fall=1 from=1.7n
meas tran pad_cross when vp=0 fall=1 from=1.65n
let got = vector(32)
let j = 0
while j < 32
  let i0 = floor((boundary + (j - 15.5)*100p)/1p) - 15
  let i1 = i0 + 30
  let got[j] = mean(vd[i0,i1])
  let j = j + 1
end
let level0 = (got[30] + got[31])/2
let level1 = (got[6] + got[7])/2
let level2 = (got[10] + got[11])/2
let level3 = (got[14] + got[15])/2
let outer_vppd = level3 - level0
let deemph_tap0_db = 20*log10((got[21] - got[28])/(got[15] - got[31]))
compose sent values 0 0 0 0 1 1 1 1 2 2 2 2 3 3 3 3 0 1 0 2 0 3 1 3 2 1 2 3 0 0 0 0
let lo = (level0 + level1)/2
let mid = (level1 + level2)/2
let hi = (level2 + level3)/2
let symbol_errors = 0
let j = 4
while j < 32
  let read = (got[j] gt lo) + (got[j] gt mid) + (got[j] gt hi)
  let symbol_errors = symbol_errors + (read ne sent[j])
  let j = j + 1
end
let delay_c5_to_pad_ps = 1e12*(pad_cross - 200p*floor(pad_cross/200p))
let cur = vector(4)
let k = 0
while k < 4
  let i0 = floor((boundary + (4*k - 16)*100p - 50p)/1p)
  let i1 = i0 + 400
  let cur[k] = mean(idie[i0,i1])
  let k = k + 1
end
let supply_data_spread_pct = 100*(vecmax(cur) - vecmin(cur))/mean(cur)
let block_ma = mean(cur)
print level0 level1 level2 level3 outer_vppd symbol_errors
print delay_c5_to_pad_ps supply_data_spread_pct block_ma deemph_tap0_db
let x = mean(idie[1000,1400])
set deemph0 = "$&deemph_tap0_db"
set cmin = "$&x"
set cmax = "$&x"
set csum = "$&x"

alterparam tapc=7
reset
tran 1p 3.6n
let vce_worst = 0
let vbc_worst = -1
let x = vecmax(v(padp)-v(xdut.xm1.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xm1.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xm1.xa)-v(xdut.tm1))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xm1.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xm1.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xm1.xb)-v(xdut.tm1))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xt1.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xt1.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xt1.xa)-v(xdut.tt1))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xt1.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xt1.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xt1.xb)-v(xdut.tt1))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xm2.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xm2.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xm2.xa)-v(xdut.tm2))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xm2.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xm2.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xm2.xb)-v(xdut.tm2))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xt2.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xt2.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xt2.xa)-v(xdut.tt2))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xt2.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xt2.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xt2.xb)-v(xdut.tt2))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xm3.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xm3.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xm3.xa)-v(xdut.tm3))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xm3.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xm3.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xm3.xb)-v(xdut.tm3))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xt3.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xt3.xa))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xt3.xa)-v(xdut.tt3))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padp)-v(xdut.xt3.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(padn)-v(xdut.xt3.xb))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.xt3.xb)-v(xdut.tt3))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.dl)-v(xdut.dx))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.dx)-v(xdut.dt))
let vce_worst = (vce_worst + x + abs(vce_worst - x))/2
let x = vecmax(v(xdut.mc1_p)-v(xdut.xm1.xa))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.mc1_n)-v(xdut.xm1.xb))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.tc1_p)-v(xdut.xt1.xa))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.tc1_n)-v(xdut.xt1.xb))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.e1_p)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.e1_n)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.o1_p)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.o1_n)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.ep1_p)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.ep1_n)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.op1_p)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.op1_n)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.mc2_p)-v(xdut.xm2.xa))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.mc2_n)-v(xdut.xm2.xb))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.tc2_p)-v(xdut.xt2.xa))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.tc2_n)-v(xdut.xt2.xb))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.e2_p)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.e2_n)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.o2_p)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.o2_n)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.ep2_p)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.ep2_n)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.op2_p)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.op2_n)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.mc3_p)-v(xdut.xm3.xa))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.mc3_n)-v(xdut.xm3.xb))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.tc3_p)-v(xdut.xt3.xa))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.tc3_n)-v(xdut.xt3.xb))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.e3_p)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.e3_n)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.o3_p)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.o3_n)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.ep3_p)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.ep3_n)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.op3_p)-v(padp))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.op3_n)-v(padn))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.vckdc)-v(xdut.dx))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let x = vecmax(v(xdut.vdh)-v(xdut.dl))
let vbc_worst = (vbc_worst + x + abs(vbc_worst - x))/2
let tail_min_v = vecmin(v(xdut.tm1))
let vce_worst = ($vce_run + vce_worst + abs($vce_run - vce_worst))/2
let vbc_worst = ($vbc_run + vbc_worst + abs($vbc_run - vbc_worst))/2
print vce_worst vbc_worst tail_min_v
linearize v(farp) v(farn) v(padp) v(padn) i(vsense)
let vd = v(farp) - v(farn)
let vp = v(padp) - v(padn)
let idie = 1e3*i(vsense)
meas tran boundary when vd=0 fall=1 from=1.7n
meas tran pad_cross when vp=0 fall=1 from=1.65n
let got = vector(32)
let j = 0
while j < 32
  let i0 = floor((boundary + (j - 15.5)*100p)/1p) - 15
  let i1 = i0 + 30
  let got[j] = mean(vd[i0,i1])
  let j = j + 1
end
let deemph_tap7_db = 20*log10((got[21] - got[28])/(got[15] - got[31]))
let deemph_db = deemph_tap7_db - $deemph0
print deemph_tap7_db deemph_db
let x = mean(idie[1000,1400])
let cmin = ($cmin + x - abs($cmin - x))/2
let cmax = ($cmax + x + abs($cmax - x))/2
let csum = $csum + x
set cmin = "$&cmin"
set cmax = "$&cmax"
set csum = "$&csum"

* ------------------------------------------------------------------------------
* Die current over the tap codes
* ------------------------------------------------------------------------------

let code = 1
set code = "$&code"
repeat 6
  alterparam tapc=$code
  reset
  tran 1p 1.4n
  linearize i(vsense)
  let idie = 1e3*i(vsense)
  let x = mean(idie[1000,1400])
  let cmin = ($cmin + x - abs($cmin - x))/2
  let cmax = ($cmax + x + abs($cmax - x))/2
  let csum = $csum + x
  set cmin = "$&cmin"
  set cmax = "$&cmax"
  set csum = "$&csum"
  let code = $code + 1
  set code = "$&code"
end
let supply_code_spread_pct = 100*($cmax - $cmin)/($csum/8)
print supply_code_spread_pct
.endc

.end
