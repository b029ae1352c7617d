* ==============================================================================
* bias.spice - IREF mirrors and tail biases vbn, vbcml
* ==============================================================================

.subckt bias iref vbn vbcml vcc vdd vss

* ------------------------------------------------------------------------------
* IREF input and copies
* ------------------------------------------------------------------------------
* Mirror unit sg13_hv_nmos 10u/4u at 6.25 uA, long for low channel-length
* modulation and wide for a low pin voltage, because the source's 1 Mohm takes
* 1% of IREF per volt at the pin. The copy into the pmos diode hangs below a
* diode-connected level shift, so its drain sits near the pin's 0.8 V instead
* of 1.6 V, which would set every bias 3% high.

xmin     iref   iref   vss    vss  sg13_hv_nmos w=10u l=4u m=16   $ 100 uA, pin near 0.8 V
xmcopy   cdrain iref   vss    vss  sg13_hv_nmos w=10u l=4u m=16   $ 100 uA into the pmos diode
xmcshift pgate  pgate  cdrain vss  sg13_hv_nmos w=10u l=0.5u m=4  $ drops 0.8 V, copy drain near the pin's
xmshift  vbn    iref   vss    vss  sg13_hv_nmos w=10u l=4u m=8    $ 50 uA through the level shift
xmsink   vbcml  iref   vss    vss  sg13_hv_nmos w=10u l=4u m=48   $ 300 uA follower bias
xmsense  off    iref   vss    vss  sg13_hv_nmos w=10u l=4u m=4    $ 25 uA, outweighs the pull-up

* Pmos unit sg13_hv_pmos 20u/2u at 10 uA. Wide and long so that the copy into
* the reference collector still holds 99% at 0.33 V of drain at slow_cold.

xmpd     pgate  pgate  vcc    vcc  sg13_hv_pmos w=20u l=2u m=10   $ 100 uA diode
xmpref   xcol   pgate  vcc    vcc  sg13_hv_pmos w=20u l=2u m=10   $ 100 uA into the npn reference
xmpvbn   ydrain pgate  vcc    vcc  sg13_hv_pmos w=20u l=2u m=15   $ 150 uA, 100 uA unit plus 50 uA shift

* ------------------------------------------------------------------------------
* vbn reference
* ------------------------------------------------------------------------------
* The reference unit's drain is lifted 0.73 V above its gate, so it sits near
* vcc - VBE like the tails under a CML pair. A plain diode at 0.9 V would set
* the tails 10% high.

xmunit   ydrain vbn    vss    vss  sg13_hv_nmos w=10u l=0.5u      $ tail unit, 100 uA
xrshift  ydrain vbn    vss         rppd w=0.5u l=28u              $ 14.6 kohm x 50 uA = 0.73 V
xcvbn    vbn    vss                cap_cmim w=30u l=30u m=8       $ 10.8 pF against tail kicks

* ------------------------------------------------------------------------------
* vbcml reference and follower
* ------------------------------------------------------------------------------
* The follower closes the loop around the reference unit, so vbcml is exactly
* the unit's VBE + IR and the load base current comes from the follower.
* The reference collector is cascoded from vcc to keep its VCE under 1.6 V.

xqref    refcol vbcml  refemt vss  npn13G2 Nx=1                   $ tail unit
xrref    refemt vss    vss         rppd w=0.5u l=5.5u             $ tail unit, 0.3 V at 100 uA
xmcas    xcol   vcc    refcol vss  sg13_hv_nmos w=10u l=0.5u      $ VCE 0.85 to 1.25 V over corners
xqfol    fcol   xcol   vbcml  vss  npn13G2 Nx=2                   $ 0.3 to 0.4 mA, low VBE for headroom
xrfol    fcol   fsup   vss         rppd w=1u l=3.5u               $ 0.97 kohm, VCE under 1.4 V at fast
xccomp   xcol   vss                cap_cmim w=30u l=30u m=2       $ 2.7 pF, loop crossing near 20 MHz
xcvbcml  vbcml  vss                cap_cmim w=30u l=30u m=15      $ 20 pF, holds base charge kicks

* ------------------------------------------------------------------------------
* Bias-off detect and clamps
* ------------------------------------------------------------------------------
* Without IREF, off rises to vcc. The follower supply is then cut and every
* bias node is pulled to vss, so the tails' bases are held from under 1 kohm
* and no npn here sees collector voltage.

xmpull   off    vss    vcc    vcc  sg13_hv_pmos w=0.5u l=20u      $ about 1 uA pull-up
xmfsup   fsup   off    vcc    vcc  sg13_hv_pmos w=10u l=0.45u     $ follower supply switch
xmfoff   fsup   off    vss    vss  sg13_hv_nmos w=1u l=0.5u       $ follower supply clamp
xmoffc   vbcml  off    vss    vss  sg13_hv_nmos w=10u l=0.5u      $ well under 1 kohm when off
xmoffx   xcol   off    vss    vss  sg13_hv_nmos w=1u l=0.5u       $ follower base clamp
xmoffn   vbn    off    vss    vss  sg13_hv_nmos w=1u l=0.5u       $ vbn clamp
xmoffp   pgate  fsup   vcc    vcc  sg13_hv_pmos w=1u l=0.45u      $ pmos mirror clamp, gate low only when off
.ends bias
