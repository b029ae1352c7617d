decoder - gray_decoder level map at the four Gray codes
* ==============================================================================
* decoder.sp - Gray decoder level map and steps
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The bias block's vdd pin is unused inside it, and the decoder has no
* 1.2 V supply, so the pin is tied to ground.

vcc    vcc   0     {vcc}
ibench 0     iref  100u
rbench iref  0     1meg
cbench iref  0     1p
xbias  iref  vbn   vbcml vcc 0 0 bias

* npn self-heating gives NaN in the first iterations of the operating point
* unless the bias nets and the bias block's loop start near their levels.
.nodeset v(iref)=0.8 v(vbn)=0.9 v(vbcml)=1.1
.nodeset v(xbias.pgate)={vcc - 0.9} v(xbias.ydrain)=1.65 v(xbias.xcol)=1.9
.nodeset v(xbias.refcol)={vcc - 1.2} v(xbias.fsup)={vcc - 0.2} v(xbias.fcol)={vcc - 0.55}

* ------------------------------------------------------------------------------
* Inputs from 50 ohm
* ------------------------------------------------------------------------------

vmsb_p smsb_p vcc 0
vmsb_n smsb_n vcc -0.25
vlsb_p slsb_p vcc 0
vlsb_n slsb_n vcc -0.25
rmsb_p smsb_p msb_p 50
rmsb_n smsb_n msb_n 50
rlsb_p slsb_p lsb_p 50
rlsb_n slsb_n lsb_n 50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut msb_p msb_n lsb_p lsb_n t1_p t1_n t2_p t2_n t3_p t3_n vbn vbcml vcc 0
+ gray_decoder

* ------------------------------------------------------------------------------
* Retiming latch inputs
* ------------------------------------------------------------------------------
* Two npn13G2 Nx=2 bases and 20 fF of wire on every output line.

.subckt latch_input in_p in_n vcc vss
xra  vcc ca_p vss rppd w=2u l=0.82u
xrb  vcc ca_n vss rppd w=2u l=0.82u
xqa  ca_n in_p ea vss npn13G2 Nx=2
xqb  ca_p in_n ea vss npn13G2 Nx=2
ia   ea vss 2m
xrc  vcc cb_p vss rppd w=2u l=0.82u
xrd  vcc cb_n vss rppd w=2u l=0.82u
xqc  cb_n in_p eb vss npn13G2 Nx=2
xqd  cb_p in_n eb vss npn13G2 Nx=2
ib   eb vss 2m
xw_p in_p vss cparasitic c=20f
xw_n in_n vss cparasitic c=20f
.ends latch_input

xl1 t1_p t1_n vcc 0 latch_input
xl2 t2_p t2_n vcc 0 latch_input
xl3 t3_p t3_n vcc 0 latch_input

* ------------------------------------------------------------------------------
* Level map
* ------------------------------------------------------------------------------
* Levels 0 to 3 are Gray 00, 01, 11, 10. A set bit has t_p above t_n.

.control
set noaskquit
let msb   = vector(4) * 0
let lsb   = vector(4) * 0
let msb[2] = 1
let msb[3] = 1
let lsb[1] = 1
let lsb[2] = 1
let bits  = vector(12) * 0
let count = vector(4) * 0
let high = 0
let low  = -0.25
let level = 0
while level < 4
  if msb[level] > 0
    alter vmsb_p dc = $&high
    alter vmsb_n dc = $&low
  else
    alter vmsb_p dc = $&low
    alter vmsb_n dc = $&high
  end
  if lsb[level] > 0
    alter vlsb_p dc = $&high
    alter vlsb_n dc = $&low
  else
    alter vlsb_p dc = $&low
    alter vlsb_n dc = $&high
  end
  op
  let d1 = v(t1_p) - v(t1_n)
  let d2 = v(t2_p) - v(t2_n)
  let d3 = v(t3_p) - v(t3_n)
  echo "level $&level: t1 $&d1 t2 $&d2 t3 $&d3 (V)"
  let bits[3*level]     = d1 gt 0
  let bits[3*level + 1] = d2 gt 0
  let bits[3*level + 2] = d3 gt 0
  let count[level] = bits[3*level] + bits[3*level + 1] + bits[3*level + 2]
  let level = level + 1
end

let steps = vector(3) * 0
let step = 0
while step < 3
  let steps[step] = 0
  let k = 0
  while k < 3
    let steps[step] = steps[step] + (bits[3*step + k] ne bits[3*step + 3 + k])
    let k = k + 1
  end
  let step = step + 1
end
let cells_per_level_step_max = vecmax(steps)
let cells_per_level_step_min = vecmin(steps)
let levels = vector(4)
let level_map_errors = 4 * mean(count ne levels)
print cells_per_level_step_max cells_per_level_step_min level_map_errors
.endc
.end
