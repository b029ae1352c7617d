blk_decap - rail impedance, resonance and bounce
* ==============================================================================
* decap.sp - die rail impedance, resonance Q and bounce
* ==============================================================================

.param lfeed=1n rfeed=0.2

* feed from the board
vboard  board  0     dc {vcc} ac 0
rfeed   board  feed  {rfeed}
lfeed   feed   die   {lfeed}

* die rail load, 1 mA step with 20 ps edges
iload   die    0     dc 0 ac 0 pulse(0 1m 20n 20p 20p 1 2)

* block
xdecap  die    0     decap

.control
set noaskquit

* impedance seen by the die
alter iload ac = 1
ac dec 100 10meg 10g
let zdie = mag(v(die))
let z_peak_ohm = vecmax(zdie)
let k = 0
let kpeak = 0
while k < length(zdie)
  if zdie[k] = z_peak_ohm
    let kpeak = k
  end
  let k = k + 1
end
let z_peak_freq_mhz = real(frequency[kpeak]) / 1e6
meas ac z_ohm_10mhz find zdie at=10meg
meas ac z_ohm_100mhz find zdie at=100meg
meas ac z_ohm_1ghz find zdie at=1g
let z_ohm_10ghz = zdie[length(zdie) - 1]
print z_peak_ohm z_peak_freq_mhz z_ohm_10mhz z_ohm_100mhz z_ohm_1ghz z_ohm_10ghz

* resonance and Q from the loop current driven at the board
alter iload ac = 0
alter vboard ac = 1
ac dec 200 10meg 10g
let iloop = mag(i(vboard))
let iloop_peak = vecmax(iloop)
let k = 0
let kpeak = 0
while k < length(iloop)
  if iloop[k] = iloop_peak
    let kpeak = k
  end
  let k = k + 1
end
let res_freq = real(frequency[kpeak])
let ihalf = iloop - iloop_peak / sqrt(2)
meas ac flow when ihalf=0 rise=1
meas ac fhigh when ihalf=0 fall=1
let resonance_mhz = res_freq / 1e6
let resonance_q = res_freq / (fhigh - flow)
print resonance_mhz resonance_q
let period = 1 / res_freq
let half = period / 2 - 20p
set period = "$&period"
set half = "$&half"

* 1 mA step
tran 2p 60n 15n
let bounce = v(die)[0] - v(die)
meas tran step_bounce_max max bounce from=19n
meas tran step_bounce_min min bounce from=19n
let bounce_step_mv = step_bounce_max * 1e3
let bounce_step_overshoot_mv = -step_bounce_min * 1e3
meas tran rail_before find v(die) at=19.9n
meas tran rail_after find v(die) at=60n
let bounce_step_final_mv = (rail_before - rail_after) * 1e3
print bounce_step_mv bounce_step_overshoot_mv bounce_step_final_mv

* 1 mA square wave at the resonance
alter @iload[pulse] = [ 0 1m 20n 20p 20p $half $period ]
tran 2p 80n 15n
meas tran sq_max max v(die) from=50n to=80n
meas tran sq_min min v(die) from=50n to=80n
let bounce_square_mvpp = (sq_max - sq_min) * 1e3
print bounce_square_mvpp
.endc

.end
