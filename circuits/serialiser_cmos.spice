* ==============================================================================
* serialiser_cmos.spice - 32:8 pass-gate serialiser, one bit stream
* ==============================================================================

.subckt serialiser_cmos d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ c312 c312_b c625 c625_b q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* ------------------------------------------------------------------------------
* 2:1 stage
* ------------------------------------------------------------------------------
* first passes while sel is high. second goes through a latch that is
* transparent in that same phase and holds while second is selected, so
* neither mux input moves while its pass gate is on.
.subckt serialiser_stage first second out sel sel_b vdd vss
xmi_n   first_b first  vss   vss  sg13_lv_nmos w=0.5u l=0.13u   ; input inverter, light load on the source
xmi_p   first_b first  vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u
xmla_n  second  sel    hold  vss  sg13_lv_nmos w=0.5u l=0.13u   ; latch input gate
xmla_p  second  sel_b  hold  vdd  sg13_lv_pmos w=0.5u l=0.13u
xmlf_n  second_b hold  vss   vss  sg13_lv_nmos w=0.5u l=0.13u   ; latch forward inverter, drives the mux
xmlf_p  second_b hold  vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u
xmlb_n  back   second_b vss  vss  sg13_lv_nmos w=0.3u l=0.13u   ; keeper, minimum drive
xmlb_p  back   second_b vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u
xmlk_n  back   sel_b  hold   vss  sg13_lv_nmos w=0.3u l=0.13u   ; keeper gate, off while transparent
xmlk_p  back   sel    hold   vdd  sg13_lv_pmos w=0.3u l=0.13u
xmsa_n  first_b sel   mux    vss  sg13_lv_nmos w=0.5u l=0.13u   ; mux gates, about 20 ps into 5 fF
xmsa_p  first_b sel_b mux    vdd  sg13_lv_pmos w=1.0u l=0.13u
xmsb_n  second_b sel_b mux   vss  sg13_lv_nmos w=0.5u l=0.13u
xmsb_p  second_b sel  mux    vdd  sg13_lv_pmos w=1.0u l=0.13u
xmo_n   out     mux    vss   vss  sg13_lv_nmos w=1.0u l=0.13u   ; next rank and wire, about 20 fF
xmo_p   out     mux    vdd   vdd  sg13_lv_pmos w=2.0u l=0.13u

* Local wire on the nodes that a fast edge kicks through a gate-drain overlap.
* Unloaded, first_b and back rose over 0.1 V past VDD and put more than 1.32 V
* across the thin oxide. At ss, -40 C and 1.26 V the same coupling took
* second_b 0.088 V past VDD (1.348 V) in rank 2, so hold and second_b carry
* wire too.
xwfirst_b  first_b  vss cparasitic c=3f   ; input inverter output to mux
xwback     back     vss cparasitic c=3f   ; keeper output, minimum drive
xwhold     hold     vss cparasitic c=3f   ; latch input node, pass-gate kick
xwsecond_b second_b vss cparasitic c=3f   ; latch output to mux, 1.348 V unloaded
.ends serialiser_stage

* ------------------------------------------------------------------------------
* Input wires
* ------------------------------------------------------------------------------
* Route from the logic's last cells. A kit buffer from a 50 ps ramp overshoots
* VDD by about 0.09 V into the bare gate load of one line.

xwd0   d0   vss cparasitic c=10f
xwd1   d1   vss cparasitic c=10f
xwd2   d2   vss cparasitic c=10f
xwd3   d3   vss cparasitic c=10f
xwd4   d4   vss cparasitic c=10f
xwd5   d5   vss cparasitic c=10f
xwd6   d6   vss cparasitic c=10f
xwd7   d7   vss cparasitic c=10f
xwd8   d8   vss cparasitic c=10f
xwd9   d9   vss cparasitic c=10f
xwd10  d10  vss cparasitic c=10f
xwd11  d11  vss cparasitic c=10f
xwd12  d12  vss cparasitic c=10f
xwd13  d13  vss cparasitic c=10f
xwd14  d14  vss cparasitic c=10f
xwd15  d15  vss cparasitic c=10f
xwd16  d16  vss cparasitic c=10f
xwd17  d17  vss cparasitic c=10f
xwd18  d18  vss cparasitic c=10f
xwd19  d19  vss cparasitic c=10f
xwd20  d20  vss cparasitic c=10f
xwd21  d21  vss cparasitic c=10f
xwd22  d22  vss cparasitic c=10f
xwd23  d23  vss cparasitic c=10f
xwd24  d24  vss cparasitic c=10f
xwd25  d25  vss cparasitic c=10f
xwd26  d26  vss cparasitic c=10f
xwd27  d27  vss cparasitic c=10f
xwd28  d28  vss cparasitic c=10f
xwd29  d29  vss cparasitic c=10f
xwd30  d30  vss cparasitic c=10f
xwd31  d31  vss cparasitic c=10f

* ------------------------------------------------------------------------------
* Rank 1, 312.5 MHz
* ------------------------------------------------------------------------------
* d[k] goes out while c312 is low, d[k+16] while c312 is high. The flip-flops
* launch on the c312 rising edge, so d[k+16] is held over that half cycle.

xr1s0  d0  d16 r0  c312_b c312   vdd vss serialiser_stage
xr1s1  d1  d17 r1  c312_b c312   vdd vss serialiser_stage
xr1s2  d2  d18 r2  c312_b c312   vdd vss serialiser_stage
xr1s3  d3  d19 r3  c312_b c312   vdd vss serialiser_stage
xr1s4  d4  d20 r4  c312_b c312   vdd vss serialiser_stage
xr1s5  d5  d21 r5  c312_b c312   vdd vss serialiser_stage
xr1s6  d6  d22 r6  c312_b c312   vdd vss serialiser_stage
xr1s7  d7  d23 r7  c312_b c312   vdd vss serialiser_stage
xr1s8  d8  d24 r8  c312_b c312   vdd vss serialiser_stage
xr1s9  d9  d25 r9  c312_b c312   vdd vss serialiser_stage
xr1s10 d10 d26 r10 c312_b c312   vdd vss serialiser_stage
xr1s11 d11 d27 r11 c312_b c312   vdd vss serialiser_stage
xr1s12 d12 d28 r12 c312_b c312   vdd vss serialiser_stage
xr1s13 d13 d29 r13 c312_b c312   vdd vss serialiser_stage
xr1s14 d14 d30 r14 c312_b c312   vdd vss serialiser_stage
xr1s15 d15 d31 r15 c312_b c312   vdd vss serialiser_stage

xw1r0  r0  vss cparasitic c=15f
xw1r1  r1  vss cparasitic c=15f
xw1r2  r2  vss cparasitic c=15f
xw1r3  r3  vss cparasitic c=15f
xw1r4  r4  vss cparasitic c=15f
xw1r5  r5  vss cparasitic c=15f
xw1r6  r6  vss cparasitic c=15f
xw1r7  r7  vss cparasitic c=15f
xw1r8  r8  vss cparasitic c=15f
xw1r9  r9  vss cparasitic c=15f
xw1r10 r10 vss cparasitic c=15f
xw1r11 r11 vss cparasitic c=15f
xw1r12 r12 vss cparasitic c=15f
xw1r13 r13 vss cparasitic c=15f
xw1r14 r14 vss cparasitic c=15f
xw1r15 r15 vss cparasitic c=15f

* ------------------------------------------------------------------------------
* Rank 2, 625 MHz
* ------------------------------------------------------------------------------
* r[j] goes out while c625 is high, r[j+8] while c625 is low.

xr2s0 r0  r8  q0 c625   c625_b vdd vss serialiser_stage
xr2s1 r1  r9  q1 c625   c625_b vdd vss serialiser_stage
xr2s2 r2  r10 q2 c625   c625_b vdd vss serialiser_stage
xr2s3 r3  r11 q3 c625   c625_b vdd vss serialiser_stage
xr2s4 r4  r12 q4 c625   c625_b vdd vss serialiser_stage
xr2s5 r5  r13 q5 c625   c625_b vdd vss serialiser_stage
xr2s6 r6  r14 q6 c625   c625_b vdd vss serialiser_stage
xr2s7 r7  r15 q7 c625   c625_b vdd vss serialiser_stage

xw2q0 q0 vss cparasitic c=20f
xw2q1 q1 vss cparasitic c=20f
xw2q2 q2 vss cparasitic c=20f
xw2q3 q3 vss cparasitic c=20f
xw2q4 q4 vss cparasitic c=20f
xw2q5 q5 vss cparasitic c=20f
xw2q6 q6 vss cparasitic c=20f
xw2q7 q7 vss cparasitic c=20f

.ends serialiser_cmos
