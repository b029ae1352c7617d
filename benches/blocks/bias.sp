blk_bias - unit currents, vbcml droop and bias-off state
* ==============================================================================
* bias.sp - unit currents, vbcml droop and bias-off state
* ==============================================================================

* ------------------------------------------------------------------------------
* Load units
* ------------------------------------------------------------------------------
* Each tail sits under the high side of a CML pair with its rppd load, so its
* collector or drain is at vcc - VBE as in the CML blocks. The 100 Mohm per
* unit stands in for leakage. Without it the tail node floats with bias off
* and the operating point fails at slow.

.subckt npn_tails vbcml ret vcc vss n=1
xrload  vcc    col    vss       rppd w=0.5u l=5.5u m={n}
xqpair  col    vcc    emt  vss  npn13G2 Nx=1 m={n}
vsense  emt    tcol   0
xqtail  tcol   vbcml  temt vss  npn13G2 Nx=1 m={n}
xrtail  temt   ret    vss       rppd w=0.5u l=5.5u m={n}
rbleed  tcol   vss    {100meg/n}
.ends npn_tails

.subckt nmos_tails vbn vcc vss n=1
xrload  vcc    col    vss       rppd w=0.5u l=5.5u m={n}
xqpair  col    vcc    emt  vss  npn13G2 Nx=1 m={n}
vsense  emt    tdrn   0
xmtail  tdrn   vbn    vss  vss  sg13_hv_nmos w=10u l=0.5u m={n}
rbleed  tdrn   vss    {100meg/n}
.ends nmos_tails

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* One transient holds every figure, because a cold operating point with IREF
* on fails at slow_cold with these loads. It starts from the bias-off point,
* IREF appears at 100 ns, 300 units switch on at 1.5 us and 10 uA is drawn
* from each bias net at 2.6 us.

vccbias  vccbias  0  {vcc}
vddbias  vddbias  0  {vdd}
vccload  vccload  0  {vcc}
iiref    0  iref  dc 0 pwl(0 0 100n 0 110n 100u)
rsource  iref  0  1meg
csource  iref  0  1p

* 300 units switched on by pulling their emitter return to vss
vstep    ret300  0  dc 0.8 pwl(0 0.8 1.5u 0.8 1.501u 0)

* ------------------------------------------------------------------------------
* Block and loads
* ------------------------------------------------------------------------------

xbias    iref  vbn  vbcml  vccbias  vddbias  0  bias

xn1      vbcml  0       vccload  0  npn_tails  n=1
xn10     vbcml  0       vccload  0  npn_tails  n=10
xn100    vbcml  0       vccload  0  npn_tails  n=100
xn300    vbcml  ret300  vccload  0  npn_tails  n=300

xm1      vbn  vccload  0  nmos_tails  n=1
xm10     vbn  vccload  0  nmos_tails  n=10
xm100    vbn  vccload  0  nmos_tails  n=100
xm589    vbn  vccload  0  nmos_tails  n=589

* probes for the output impedance
iprobec  vbcml  0  dc 0 pwl(0 0 2.6u 0 2.61u 10u)
iproben  vbn    0  dc 0 pwl(0 0 2.6u 0 2.61u 10u)

* 1 Tohm from every node to vss, because the bias-off point at slow does not
* converge without it
.options rshunt=1e12

.control
set noaskquit
tran 0.5n 3.6u 0 1n

* ------------------------------------------------------------------------------
* Bias off, IREF at 0
* ------------------------------------------------------------------------------
meas tran off_vbcml_v find v(vbcml) at=90n
meas tran off_vbn_v find v(vbn) at=90n
let vce_qref = v(xbias.refcol) - v(xbias.refemt)
let vce_qfol = v(xbias.fcol) - v(vbcml)
let vce_tail = v(xn100.tcol) - v(xn100.temt)
let vce_tail300 = v(xn300.tcol) - v(xn300.temt)
let vbe_rev_300 = v(ret300) - v(vbcml)
let vbias = -i(vccbias)
meas tran off_vce_qref find vce_qref at=90n
meas tran off_vce_qfol find vce_qfol at=90n
meas tran off_vce_tail find vce_tail at=90n
meas tran off_vce_tail300 find vce_tail300 at=90n
meas tran off_vbe_rev_300 find vbe_rev_300 at=90n
meas tran off_bias_vcc find vbias at=90n
let off_bias_vcc_ua = off_bias_vcc * 1e6
print off_bias_vcc_ua
echo "bias has no sg13_lv device, so no thin-oxide pair exists to check"

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
meas tran vbcml_v find v(vbcml) at=1.49u
meas tran vbn_v find v(vbn) at=1.49u
meas tran vbcml_peak max v(vbcml) from=100n to=1.49u
meas tran vbn_peak max v(vbn) from=100n to=1.49u
let startup_overshoot_vbcml_mv = (vbcml_peak - vbcml_v) * 1e3
let startup_overshoot_vbn_mv = (vbn_peak - vbn_v) * 1e3
let vbcml_err = abs(v(vbcml) - vbcml_v)
let vbn_err = abs(v(vbn) - vbn_v)
meas tran vbcml_settle when vbcml_err=1m fall=last from=100n to=1.49u
meas tran vbn_settle when vbn_err=1m fall=last from=100n to=1.49u
let startup_vbcml_ns = (vbcml_settle - 100n) * 1e9
let startup_vbn_ns = (vbn_settle - 100n) * 1e9
print startup_overshoot_vbcml_mv startup_overshoot_vbn_mv startup_vbcml_ns startup_vbn_ns

* ------------------------------------------------------------------------------
* IREF on, settled
* ------------------------------------------------------------------------------
meas tran iref_pin_v find v(iref) at=1.49u
meas tran unit_n1 find i(v.xn1.vsense) at=1.49u
meas tran unit_n10 find i(v.xn10.vsense) at=1.49u
meas tran unit_n100 find i(v.xn100.vsense) at=1.49u
meas tran unit_m1 find i(v.xm1.vsense) at=1.49u
meas tran unit_m10 find i(v.xm10.vsense) at=1.49u
meas tran unit_m100 find i(v.xm100.vsense) at=1.49u
let npn_unit_ua_1 = unit_n1 * 1e6
let npn_unit_ua_10 = unit_n10 / 10 * 1e6
let npn_unit_ua_100 = unit_n100 / 100 * 1e6
let nmos_unit_ua_1 = unit_m1 * 1e6
let nmos_unit_ua_10 = unit_m10 / 10 * 1e6
let nmos_unit_ua_100 = unit_m100 / 100 * 1e6
let vdd_bias = -i(vddbias)
meas tran vcc_on find vbias at=1.49u
meas tran vdd_on find vdd_bias at=1.49u
let bias_vcc_ma = vcc_on * 1e3
let bias_vdd_ma = vdd_on * 1e3
let vbc_qfol = v(xbias.xcol) - v(xbias.fcol)
let vsd_pref = v(vccbias) - v(xbias.xcol)
meas tran on_vce_qref find vce_qref at=1.49u
meas tran on_vce_qfol find vce_qfol at=1.49u
meas tran on_vce_tail find vce_tail at=1.49u
meas tran on_vbc_qfol find vbc_qfol at=1.49u
meas tran on_vsd_pref find vsd_pref at=1.49u
print npn_unit_ua_1 npn_unit_ua_10 npn_unit_ua_100
print nmos_unit_ua_1 nmos_unit_ua_10 nmos_unit_ua_100
print bias_vcc_ma bias_vdd_ma

* ------------------------------------------------------------------------------
* 30 mA load step
* ------------------------------------------------------------------------------
meas tran vbcml_min min v(vbcml) from=1.5u to=2.5u
meas tran vbcml_loaded find v(vbcml) at=2.5u
let err_after = abs(v(vbcml) - vbcml_loaded)
meas tran droop_recover when err_after=1m fall=last from=1.5u to=2.5u
let droop_peak_mv = (vbcml_v - vbcml_min) * 1e3
let droop_settled_mv = (vbcml_v - vbcml_loaded) * 1e3
let droop_recover_ns = (droop_recover - 1.5u) * 1e9
meas tran step_current find i(v.xn300.vsense) at=2.5u
let step_ma = step_current * 1e3
print droop_peak_mv droop_settled_mv droop_recover_ns step_ma

* ------------------------------------------------------------------------------
* Output impedance, 10 uA drawn from each net
* ------------------------------------------------------------------------------
meas tran vbn_loaded find v(vbn) at=2.5u
meas tran vbcml_probed find v(vbcml) at=3.6u
meas tran vbn_probed find v(vbn) at=3.6u
let vbcml_zout_ohm = (vbcml_loaded - vbcml_probed) / 10u
let vbn_zout_ohm = (vbn_loaded - vbn_probed) / 10u
print vbcml_zout_ohm vbn_zout_ohm
.endc

.end
