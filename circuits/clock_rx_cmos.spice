* ==============================================================================
* clock_rx_cmos.spice - 625 and 312.5 MHz CMOS clock receivers
* ==============================================================================
* Each clock has a true chain of four inverters and a complement chain whose
* first inverter is replaced by an always-on pass gate of about the same delay.
* Weak cross-coupled inverters tie the two chains ahead of the drivers to
* align the true and complement edges.

.subckt clock_rx_cmos ck625m ck312m c625 c625_b c312 c312_b c312_logic vdd vss

* ------------------------------------------------------------------------------
* 625 MHz receiver
* ------------------------------------------------------------------------------
xm6r_n  a625   ck625m vss  vss  sg13_lv_nmos w=1.0u l=0.13u   ; small load on the 50 ohm source
xm6r_p  a625   ck625m vdd  vdd  sg13_lv_pmos w=2.0u l=0.13u

* true chain
xm6t1_n t625   a625   vss  vss  sg13_lv_nmos w=1.0u l=0.13u
xm6t1_p t625   a625   vdd  vdd  sg13_lv_pmos w=2.0u l=0.13u
xm6t2_n u625   t625   vss  vss  sg13_lv_nmos w=2.0u l=0.13u   ; fanout about 3 to the driver
xm6t2_p u625   t625   vdd  vdd  sg13_lv_pmos w=4.0u l=0.13u
xm6t3_n c625   u625   vss  vss  sg13_lv_nmos w=6.0u l=0.13u   ; 2 serialisers and wire, about 120 fF
xm6t3_p c625   u625   vdd  vdd  sg13_lv_pmos w=12u  l=0.13u

* complement chain
xm6c1_n a625   vdd    t625b vss sg13_lv_nmos w=1.0u l=0.13u   ; pass gate stands in for one inverter
xm6c1_p a625   vss    t625b vdd sg13_lv_pmos w=2.0u l=0.13u
xm6c2_n u625b  t625b  vss  vss  sg13_lv_nmos w=2.0u l=0.13u
xm6c2_p u625b  t625b  vdd  vdd  sg13_lv_pmos w=4.0u l=0.13u
xm6c3_n c625_b u625b  vss  vss  sg13_lv_nmos w=6.0u l=0.13u
xm6c3_p c625_b u625b  vdd  vdd  sg13_lv_pmos w=12u  l=0.13u

* phase lock
xm6k1_n u625b  u625   vss  vss  sg13_lv_nmos w=0.5u l=0.13u   ; a quarter of the chain drive
xm6k1_p u625b  u625   vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u
xm6k2_n u625   u625b  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xm6k2_p u625   u625b  vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u

* ------------------------------------------------------------------------------
* 312.5 MHz receiver
* ------------------------------------------------------------------------------
xm3r_n  a312   ck312m vss  vss  sg13_lv_nmos w=1.0u l=0.13u
xm3r_p  a312   ck312m vdd  vdd  sg13_lv_pmos w=2.0u l=0.13u

* true chain, shared with the logic clock
xm3t1_n t312   a312   vss  vss  sg13_lv_nmos w=1.0u l=0.13u
xm3t1_p t312   a312   vdd  vdd  sg13_lv_pmos w=2.0u l=0.13u
xm3t2_n u312   t312   vss  vss  sg13_lv_nmos w=3.0u l=0.13u   ; drives both c312 and c312_logic drivers
xm3t2_p u312   t312   vdd  vdd  sg13_lv_pmos w=6.0u l=0.13u
xm3t3_n c312   u312   vss  vss  sg13_lv_nmos w=6.0u l=0.13u   ; 2 serialisers and wire, about 170 fF
xm3t3_p c312   u312   vdd  vdd  sg13_lv_pmos w=12u  l=0.13u
xm3l_n  c312_logic u312 vss vss sg13_lv_nmos w=10u  l=0.13u   ; 64 flip-flop clocks and 100 fF
xm3l_p  c312_logic u312 vdd vdd sg13_lv_pmos w=20u  l=0.13u

* complement chain
xm3c1_n a312   vdd    t312b vss sg13_lv_nmos w=1.0u l=0.13u
xm3c1_p a312   vss    t312b vdd sg13_lv_pmos w=2.0u l=0.13u
xm3c2_n u312b  t312b  vss  vss  sg13_lv_nmos w=2.0u l=0.13u
xm3c2_p u312b  t312b  vdd  vdd  sg13_lv_pmos w=4.0u l=0.13u
xm3c3_n c312_b u312b  vss  vss  sg13_lv_nmos w=6.0u l=0.13u
xm3c3_p c312_b u312b  vdd  vdd  sg13_lv_pmos w=12u  l=0.13u

* phase lock
xm3k1_n u312b  u312   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xm3k1_p u312b  u312   vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u
xm3k2_n u312   u312b  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
xm3k2_p u312   u312b  vdd  vdd  sg13_lv_pmos w=1.0u l=0.13u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
xw625   c625       vss cparasitic c=40f
xw625b  c625_b     vss cparasitic c=40f
xw312   c312       vss cparasitic c=40f
xw312b  c312_b     vss cparasitic c=40f
xwlogic c312_logic vss cparasitic c=100f

.ends clock_rx_cmos
