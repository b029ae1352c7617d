blk_clock_rx_cmos
* ==============================================================================
* clock_rx_cmos.sp - CMOS clock receiver duty, delay and current
* ==============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The operating point of 64 flip-flops needs gmin stepping at slow_cold and
* takes minutes without a shunt on every node.
.option rshunt=1e12

.param phase625 = 0.5n
.param t312     = 1.1n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd   vdd    0  {vdd}
vvss   vss    0  0
vclk   vdd    vdd_clk 0
vrst   rst_b  0  pwl(0 0 0.8n 0 0.86n {vdd})

* ------------------------------------------------------------------------------
* Clocks through 50 ohm
* ------------------------------------------------------------------------------
* ck625m starts high so that every latch of the serialisers starts transparent
vck625 s625   0  pulse({vdd} 0 {t312+phase625-0.8n} 60p 60p 740p 1.6n)
rck625 s625   ck625m 50
vck312 s312   0  pulse(0 {vdd} {t312} 60p 60p 1.54n 3.2n)
rck312 s312   ck312m 50

xdut   ck625m ck312m c625 c625_b c312 c312_b c312_logic vdd_clk vss clock_rx_cmos

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* both serialisers with their data held low, and the 64 flip-flops of the
* logic's last stage
xsera vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss c312 c312_b c625 c625_b qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 vdd vss serialiser_cmos
xserb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss c312 c312_b c625 c625_b qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd vss serialiser_cmos
xff0  ffq0  ffqn0  c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff1  ffq1  ffqn1  c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff2  ffq2  ffqn2  c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff3  ffq3  ffqn3  c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff4  ffq4  ffqn4  c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff5  ffq5  ffqn5  c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff6  ffq6  ffqn6  c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff7  ffq7  ffqn7  c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff8  ffq8  ffqn8  c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff9  ffq9  ffqn9  c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff10 ffq10 ffqn10 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff11 ffq11 ffqn11 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff12 ffq12 ffqn12 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff13 ffq13 ffqn13 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff14 ffq14 ffqn14 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff15 ffq15 ffqn15 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff16 ffq16 ffqn16 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff17 ffq17 ffqn17 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff18 ffq18 ffqn18 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff19 ffq19 ffqn19 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff20 ffq20 ffqn20 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff21 ffq21 ffqn21 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff22 ffq22 ffqn22 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff23 ffq23 ffqn23 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff24 ffq24 ffqn24 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff25 ffq25 ffqn25 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff26 ffq26 ffqn26 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff27 ffq27 ffqn27 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff28 ffq28 ffqn28 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff29 ffq29 ffqn29 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff30 ffq30 ffqn30 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff31 ffq31 ffqn31 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff32 ffq32 ffqn32 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff33 ffq33 ffqn33 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff34 ffq34 ffqn34 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff35 ffq35 ffqn35 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff36 ffq36 ffqn36 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff37 ffq37 ffqn37 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff38 ffq38 ffqn38 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff39 ffq39 ffqn39 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff40 ffq40 ffqn40 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff41 ffq41 ffqn41 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff42 ffq42 ffqn42 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff43 ffq43 ffqn43 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff44 ffq44 ffqn44 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff45 ffq45 ffqn45 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff46 ffq46 ffqn46 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff47 ffq47 ffqn47 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff48 ffq48 ffqn48 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff49 ffq49 ffqn49 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff50 ffq50 ffqn50 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff51 ffq51 ffqn51 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff52 ffq52 ffqn52 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff53 ffq53 ffqn53 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff54 ffq54 ffqn54 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff55 ffq55 ffqn55 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff56 ffq56 ffqn56 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff57 ffq57 ffqn57 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff58 ffq58 ffqn58 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff59 ffq59 ffqn59 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff60 ffq60 ffqn60 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff61 ffq61 ffqn61 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff62 ffq62 ffqn62 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1
xff63 ffq63 ffqn63 c312_logic vss rst_b vdd vss sg13g2_dfrbp_1

.control
set num_threads=1
tran 10p 11.5n
let vhalf = v(vdd)[0] / 2

* duty over one cycle after 4 ns of settling
meas tran r1_c625 when v(c625)=$&vhalf rise=1 td=4n
meas tran f1_c625 when v(c625)=$&vhalf fall=1 td=$&r1_c625
meas tran r2_c625 when v(c625)=$&vhalf rise=1 td=$&f1_c625
let duty_c625 = 100 * (f1_c625 - r1_c625) / (r2_c625 - r1_c625)
print duty_c625
meas tran r1_c312 when v(c312)=$&vhalf rise=1 td=4.3n
meas tran f1_c312 when v(c312)=$&vhalf fall=1 td=$&r1_c312
meas tran r2_c312 when v(c312)=$&vhalf rise=1 td=$&f1_c312
let duty_c312 = 100 * (f1_c312 - r1_c312) / (r2_c312 - r1_c312)
print duty_c312
meas tran r1_c312_logic when v(c312_logic)=$&vhalf rise=1 td=4.3n
meas tran f1_c312_logic when v(c312_logic)=$&vhalf fall=1 td=$&r1_c312_logic
meas tran r2_c312_logic when v(c312_logic)=$&vhalf rise=1 td=$&f1_c312_logic
let duty_c312_logic = 100 * (f1_c312_logic - r1_c312_logic) / (r2_c312_logic - r1_c312_logic)
print duty_c312_logic
meas tran r1_c625_b when v(c625_b)=$&vhalf rise=1 td=4n
meas tran f1_c625_b when v(c625_b)=$&vhalf fall=1 td=$&r1_c625_b
meas tran r2_c625_b when v(c625_b)=$&vhalf rise=1 td=$&f1_c625_b
let duty_c625_b = 100 * (f1_c625_b - r1_c625_b) / (r2_c625_b - r1_c625_b)
print duty_c625_b
meas tran r1_c312_b when v(c312_b)=$&vhalf rise=1 td=4.3n
meas tran f1_c312_b when v(c312_b)=$&vhalf fall=1 td=$&r1_c312_b
meas tran r2_c312_b when v(c312_b)=$&vhalf rise=1 td=$&f1_c312_b
let duty_c312_b = 100 * (f1_c312_b - r1_c312_b) / (r2_c312_b - r1_c312_b)
print duty_c312_b

* pin to output delays
meas tran delay_c625_rise trig v(ck625m) val=$&vhalf rise=4 targ v(c625) val=$&vhalf rise=4
meas tran delay_c625_fall trig v(ck625m) val=$&vhalf fall=4 targ v(c625) val=$&vhalf fall=4
meas tran delay_c312_rise trig v(ck312m) val=$&vhalf rise=2 targ v(c312) val=$&vhalf rise=2
meas tran delay_c312_fall trig v(ck312m) val=$&vhalf fall=2 targ v(c312) val=$&vhalf fall=2
meas tran delay_c312_logic_rise trig v(ck312m) val=$&vhalf rise=2 targ v(c312_logic) val=$&vhalf rise=2
meas tran delay_c312_logic_fall trig v(ck312m) val=$&vhalf fall=2 targ v(c312_logic) val=$&vhalf fall=2
meas tran delay_c625_b_rise trig v(ck625m) val=$&vhalf fall=4 targ v(c625_b) val=$&vhalf rise=4
meas tran delay_c625_b_fall trig v(ck625m) val=$&vhalf rise=5 targ v(c625_b) val=$&vhalf fall=5
meas tran delay_c312_b_rise trig v(ck312m) val=$&vhalf fall=2 targ v(c312_b) val=$&vhalf rise=2
meas tran delay_c312_b_fall trig v(ck312m) val=$&vhalf rise=3 targ v(c312_b) val=$&vhalf fall=3

* supply current over two ck312m cycles
meas tran iclk avg i(vclk) from=4.3n to=10.7n
let current_ma = iclk * 1000
print current_ma
.endc

.end
