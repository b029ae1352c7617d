channel loss and pulse response
* ==============================================================================
* channel.sp - channel insertion loss and pulse response
* ==============================================================================

.include channel/channel.spice

* ------------------------------------------------------------------------------
* 50 ohm fixture
* ------------------------------------------------------------------------------
* Each side is driven by half the differential open-circuit voltage.
vsp       sp     0       dc 0 ac  0.5 pwl(0 0 100p 0 110p  0.5 200p  0.5 210p 0)
vsn       sn     0       dc 0 ac -0.5 pwl(0 0 100p 0 110p -0.5 200p -0.5 210p 0)
rsp       sp     in_p    50
rsn       sn     in_n    50
xch       in_p   in_n    out_p   out_n   channel
rlp       out_p  0       50
rln       out_n  0       50

* ------------------------------------------------------------------------------
* Lane fixture, pads and receiver
* ------------------------------------------------------------------------------
vlp       lp     0       pwl(0 {vcc} 100p {vcc} 110p {vcc+0.5} 200p {vcc+0.5} 210p {vcc})
vln       ln     0       pwl(0 {vcc} 100p {vcc} 110p {vcc-0.5} 200p {vcc-0.5} 210p {vcc})
rlsp      lp     padp    50
rlsn      ln     padn    50
cpadp     padp   0       200f
cpadn     padn   0       200f
xlane     padp   padn    rxp     rxn     channel
crxp      rxp    0       200f
crxn      rxn    0       200f
vboard    board  0       {vcc}
rrxp      rxp    board   50
rrxn      rxn    board   50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Insertion loss
* ------------------------------------------------------------------------------
* The sweep steps exactly 25 MHz, the bin spacing of the post script's FFT.
ac lin 4000 25e6 100e9
let sdd21 = 2 * (v(out_p) - v(out_n)) / (v(sp) - v(sn))
let loss = -db(sdd21)
meas ac loss_5ghz_db find loss at=5e9
wrdata channel_ac.txt real(sdd21) imag(sdd21)

* An ac run at 0 Hz is singular, so 1 Hz stands in for DC.
ac lin 1 1 1
let sdd21 = 2 * (v(out_p) - v(out_n)) / (v(sp) - v(sn))
wrdata channel_dc.txt real(sdd21) imag(sdd21)

* ------------------------------------------------------------------------------
* Pulse response
* ------------------------------------------------------------------------------
tran 1p 8n 0 1p
linearize v(sp) v(sn) v(out_p) v(out_n) v(rxp) v(rxn)
let source = v(sp) - v(sn)
let far = v(out_p) - v(out_n)
let lane = v(rxp) - v(rxn)
wrdata channel_pulse.txt source far lane
.endc

.end
