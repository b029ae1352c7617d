blk_pad_esd - pad capacitance and leakage
* ==============================================================================
* pad_esd.sp - pad capacitance and leakage at two pad levels
* ==============================================================================

* supplies
vcc   vcc  0  {vcc}
vpad  pad  0  dc 2.0 ac 1

* block
xpad  pad  vcc  0  pad_esd

.control
set noaskquit

* pad at 2.0 V
alter vpad dc = 2.0
ac lin 1 1g 1g
let pad_cap_ff_2v0_1ghz = -imag(i(vpad)) / (2*pi*1g) * 1e15
print pad_cap_ff_2v0_1ghz
ac lin 1 5g 5g
let pad_cap_ff_2v0_5ghz = -imag(i(vpad)) / (2*pi*5g) * 1e15
print pad_cap_ff_2v0_5ghz
op
let pad_leak_na_2v0 = -i(vpad) * 1e9
print pad_leak_na_2v0

* pad at 2.5 V
alter vpad dc = 2.5
ac lin 1 1g 1g
let pad_cap_ff_2v5_1ghz = -imag(i(vpad)) / (2*pi*1g) * 1e15
print pad_cap_ff_2v5_1ghz
ac lin 1 5g 5g
let pad_cap_ff_2v5_5ghz = -imag(i(vpad)) / (2*pi*5g) * 1e15
print pad_cap_ff_2v5_5ghz
op
let pad_leak_na_2v5 = -i(vpad) * 1e9
print pad_leak_na_2v5
.endc

.end
