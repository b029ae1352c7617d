* ==============================================================================
* level_shifter.spice - CMOS to CML line driver, one bit
* ==============================================================================
* Each side is a switched sg13_hv_nmos current source under its rppd load.
* The switch sits at the source, not in a steered pair, because a pair of
* sg13_hv_nmos gates driven to vdd leaves under 0.25 V for the tail at
* slow_cold. The switch node stays near vss, so the switches are thin oxide.

.subckt level_shifter in out_p out_n vbn vbcml vcc vdd vss

* ------------------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------------------
* inverted copy drives the out_p side, true copy the out_n side
xmin_n  inv_b  in     vss  vss  sg13_lv_nmos w=0.5u l=0.13u   ; light load on the serialiser pass gate
xmin_p  inv_b  in     vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u   ; about equal rise and fall
xmbn_n  drv_n  inv_b  vss  vss  sg13_lv_nmos w=1.5u l=0.13u   ; drives switch gate of out_n side
xmbn_p  drv_n  inv_b  vdd  vdd  sg13_lv_pmos w=3.0u l=0.13u
xmbp_n  drv_p  inv_b  vss  vss  sg13_lv_nmos w=0.5u l=0.13u   ; second inversion of inv_b for out_p side
xmbp_p  drv_p  inv_b  vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u
xmcp_n  sw_p   drv_p  vss  vss  sg13_lv_nmos w=1.5u l=0.13u   ; matches drv_n driver, one inversion later
xmcp_p  sw_p   drv_p  vdd  vdd  sg13_lv_pmos w=3.0u l=0.13u

* ------------------------------------------------------------------------------
* Switched current sources
* ------------------------------------------------------------------------------
xmsp    src_p  sw_p   vss  vss  sg13_lv_nmos w=10u l=0.13u ng=4  ; keeps source drop near 10 mV at 0.3 mA
xmsn    src_n  drv_n  vss  vss  sg13_lv_nmos w=10u l=0.13u ng=4
xmcsp   out_p  vbn    src_p vss sg13_hv_nmos w=10u l=0.5u m=3    ; three vbn units, 0.3 mA
xmcsn   out_n  vbn    src_n vss sg13_hv_nmos w=10u l=0.5u m=3

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
xrlp    vcc    out_p  vss  rppd w=0.5u l=1.8u                 ; 0.3 V at 0.3 mA
xrln    vcc    out_n  vss  rppd w=0.5u l=1.8u

.ends level_shifter
