* ==============================================================================
* decap.spice - damped 300 pF decoupling for the 2.5 V rail
* ==============================================================================

* The whole capacitance sits behind the damping resistor. With 1 nH of feed,
* sqrt(L/C) is 1.83 ohm, so 1.65 ohm plus the 0.2 ohm feed sets Q near 1 at
* 290 MHz. The rail's own circuit capacitance stays undamped beside it.

.subckt decap vcc vss
xcap  vcc    damped  cap_cmim  w=30u  l=30u  m=222   $ 222 x 1.355 pF = 300.8 pF
xrd   damped vss     vss rppd  w=10u  l=1u   m=20    $ 33 ohm / 20 = 1.65 ohm, Q = 1.0
.ends decap
