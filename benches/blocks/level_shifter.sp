blk_level_shifter
* ==============================================================================
* level_shifter.sp - level shifter swing, delay, current and oxide stress
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdd   vdd   0     {vdd}
vvcc   vcc   0     {vcc}
vvss   vss   0     0
ibench vss   iref  100u
rbench iref  vss   1meg
cbench iref  vss   1p
xbias  iref  vbn   vbcml vcc vdd vss bias

* The bias nets get no start values here, because start values near the
* running levels stall the bias-off operating point at slow.

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 1.25 Gb/s pattern 0110100 through 50 ohm with 60 ps edges
vin   src  0  pwl(0 0  2n 0  2.06n {vdd}  3.6n {vdd}  3.66n 0  4.4n 0  4.46n {vdd}  5.2n {vdd}  5.26n 0  8n 0)
rin   src  in  50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
vmeas vcc  vcc_ls  0
vmeasd vdd vdd_ls  0
xdut  in out_p out_n vbn vbcml vcc_ls vdd_ls vss level_shifter

* ------------------------------------------------------------------------------
* Load of one serialiser_cml data input
* ------------------------------------------------------------------------------
* two npn13G2 bases per side, each pair with a 100 uA tail, plus wire
xqa1  vcc out_p ea vss npn13G2 Nx=1
xqa2  vcc out_n ea vss npn13G2 Nx=1
ita   ea  vss 100u
xqb1  vcc out_p eb vss npn13G2 Nx=1
xqb2  vcc out_n eb vss npn13G2 Nx=1
itb   eb  vss 100u
xwp   out_p vss cparasitic c=20f
xwn   out_n vss cparasitic c=20f

.control
set num_threads=1

* bias off: operating point with IREF at zero
alter @ibench[dc] = 0
op
let off_vbn = v(vbn)
let off_oxide = v(vdd)
let off_oxide = (v(xdut.src_p) gt off_oxide) ? v(xdut.src_p) : off_oxide
let off_oxide = (v(xdut.src_n) gt off_oxide) ? v(xdut.src_n) : off_oxide
print off_vbn
print off_oxide
alter @ibench[dc] = 1e-4

* transient
tran 2p 7n
let vdiff = v(out_p) - v(out_n)
meas tran high_p find v(out_p) at=3.4n
meas tran low_p  find v(out_p) at=4.2n
let swing = high_p - low_p
print swing
let vhalf = v(vdd)[0] / 2
meas tran delay_rise trig v(in) val=$&vhalf rise=1 targ vdiff val=0 rise=1
meas tran delay_fall trig v(in) val=$&vhalf fall=1 targ vdiff val=0 fall=1
meas tran icc avg i(vmeas) from=2n to=5.2n
meas tran idd avg i(vmeasd) from=2n to=5.2n
let current_ma = (icc + idd) * 1000
print current_ma
let oxide = vecmax(v(vdd))
let oxide = (vecmax(v(xdut.src_p)) gt oxide) ? vecmax(v(xdut.src_p)) : oxide
let oxide = (vecmax(v(xdut.src_n)) gt oxide) ? vecmax(v(xdut.src_n)) : oxide
print oxide
.endc

.end
