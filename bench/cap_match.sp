cap_match: unit and MSB capacitance of the array for one mismatch draw
* ============================================================================
* cap_match.sp -- DAC capacitances of both sides, one sample
* ============================================================================

* ---------------------------------------------------------------- array
* Every plate is held by a source. The top plates carry the test voltage, so
* each bottom-plate source sees its own DAC capacitor alone. The other bits'
* plates share one source a side, and the reservoirs sit at their precharge
* levels.
xarray topp topn
+ botp8 restp restp restp restp restp restp restp botp0
+ botn8 restn restn restn restn restn restn restn botn0
+ resa resa resa resa resa resa resa resa resa
+ resb resb resb resb resb resb resb resb resb
+ vcm 0 cap_array

vtopp   topp   0  dc {vcm} ac 1
vtopn   topn   0  dc {vcm} ac 1
vcommon vcm    0  {vcm}
vbotp8  botp8  0  {vcm}
vbotn8  botn8  0  {vcm}
vbotp0  botp0  0  {vcm}
vbotn0  botn0  0  {vcm}
vrestp  restp  0  {vcm}
vrestn  restn  0  {vcm}
vresa   resa   0  {vref}
vresb   resb   0  0

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let unit_p_ff = 1e15*abs(imag(i(vbotp0)))/omega
let unit_n_ff = 1e15*abs(imag(i(vbotn0)))/omega
let msb_p_ff = 1e15*abs(imag(i(vbotp8)))/omega
let msb_n_ff = 1e15*abs(imag(i(vbotn8)))/omega
print unit_p_ff unit_n_ff msb_p_ff msb_n_ff
.endc
.end
