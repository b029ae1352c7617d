* ==============================================================================
* clock_rx_cml.spice - CML clock terminations and receivers
* ==============================================================================

.subckt clock_rx_cml ck5g_p ck5g_n ck2g5_p ck2g5_n ck1g25_p ck1g25_n
+ c5_p c5_n c2g5_p c2g5_n c1g25_p c1g25_n vbn vbcml vcc vss

* ------------------------------------------------------------------------------
* Pin terminations
* ------------------------------------------------------------------------------
* Each pin sinks 5 mA of standing current into the bench source (7.5 mA at
* the top of the swing), hence the 8 um width.

xrt5_p   vcc ck5g_p   vss rppd w=8u l=1.28u                   $ 50 ohm, 7.5 mA peak
xrt5_n   vcc ck5g_n   vss rppd w=8u l=1.28u                   $ 50 ohm, 7.5 mA peak
xrt2_p   vcc ck2g5_p  vss rppd w=8u l=1.28u                   $ 50 ohm, 7.5 mA peak
xrt2_n   vcc ck2g5_n  vss rppd w=8u l=1.28u                   $ 50 ohm, 7.5 mA peak
xrt1_p   vcc ck1g25_p vss rppd w=8u l=1.28u                   $ 50 ohm, 7.5 mA peak
xrt1_n   vcc ck1g25_n vss rppd w=8u l=1.28u                   $ 50 ohm, 7.5 mA peak

* ------------------------------------------------------------------------------
* 5 GHz receiver
* ------------------------------------------------------------------------------
* One stage straight from the pins. The 500 mVppd input already switches
* the pair fully, so a second stage would only add delay and current.
* Tails are hv NMOS because with the bias off the pins still hold the pair
* emitters near 2 V at fast, which an npn tail could not stand.

xr5_p    vcc c5_p vss rppd w=2u l=0.70u                       $ 0.25 V at 2 mA, 1 mA/um
xr5_n    vcc c5_n vss rppd w=2u l=0.70u                       $ 0.25 V at 2 mA, 1 mA/um
xq5_p    c5_n ck5g_p e5 vss npn13G2 Nx=2                      $ 2 mA, 1 mA per unit
xq5_n    c5_p ck5g_n e5 vss npn13G2 Nx=2                      $ 2 mA, 1 mA per unit
xm5_t    e5 vbn vss vss sg13_hv_nmos w=10u l=0.5u m=20        $ 20 units, 2 mA

* ------------------------------------------------------------------------------
* 2.5 GHz receiver
* ------------------------------------------------------------------------------

xr2_p    vcc c2g5_p vss rppd w=1u l=0.70u                     $ 0.25 V at 1 mA, 1 mA/um
xr2_n    vcc c2g5_n vss rppd w=1u l=0.70u                     $ 0.25 V at 1 mA, 1 mA/um
xq2_p    c2g5_n ck2g5_p e2 vss npn13G2 Nx=1                   $ 1 mA, near peak fT
xq2_n    c2g5_p ck2g5_n e2 vss npn13G2 Nx=1                   $ 1 mA, near peak fT
xm2_t    e2 vbn vss vss sg13_hv_nmos w=10u l=0.5u m=10        $ 10 units, 1 mA

* ------------------------------------------------------------------------------
* 1.25 GHz receiver
* ------------------------------------------------------------------------------

xr1_p    vcc c1g25_p vss rppd w=1u l=0.70u                    $ 0.25 V at 1 mA, 1 mA/um
xr1_n    vcc c1g25_n vss rppd w=1u l=0.70u                    $ 0.25 V at 1 mA, 1 mA/um
xq1_p    c1g25_n ck1g25_p e1 vss npn13G2 Nx=1                 $ 1 mA, near peak fT
xq1_n    c1g25_p ck1g25_n e1 vss npn13G2 Nx=1                 $ 1 mA, near peak fT
xm1_t    e1 vbn vss vss sg13_hv_nmos w=10u l=0.5u m=10        $ 10 units, 1 mA

.ends clock_rx_cml
