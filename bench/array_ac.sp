array_ac: bit weights and largest plate loads of the drawn array
* ============================================================================
* array_ac.sp -- carry errors and bottom-plate loads of cap_array
* ============================================================================

* ---------------------------------------------------------------- array
* Every terminal is held by a source at 0 V. One bit at a time drives its two
* bottom plates in antiphase, and the difference of the top-plate currents is
* that bit's weight, with the couplings to the other side's top plate taken
* off. A plate driven alone draws its whole capacitance; less the part to its
* own top plate, that is the load its reservoir charges.
xarray topp topn
+ botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+ resa8 resa7 resa6 resa5 resa4 resa3 resa2 resa1 resa0
+ resb8 resb7 resb6 resb5 resb4 resb3 resb2 resb1 resb0
+ vcm vssa cap_array

vtopp  topp   0  dc 0 ac 0
vtopn  topn   0  dc 0 ac 0
vcm    vcm    0  0
vssa   vssa   0  0
vbp8   botp8  0  dc 0 ac 0
vbp7   botp7  0  dc 0 ac 0
vbp6   botp6  0  dc 0 ac 0
vbp5   botp5  0  dc 0 ac 0
vbp4   botp4  0  dc 0 ac 0
vbp3   botp3  0  dc 0 ac 0
vbp2   botp2  0  dc 0 ac 0
vbp1   botp1  0  dc 0 ac 0
vbp0   botp0  0  dc 0 ac 0
vbn8   botn8  0  dc 0 ac 0
vbn7   botn7  0  dc 0 ac 0
vbn6   botn6  0  dc 0 ac 0
vbn5   botn5  0  dc 0 ac 0
vbn4   botn4  0  dc 0 ac 0
vbn3   botn3  0  dc 0 ac 0
vbn2   botn2  0  dc 0 ac 0
vbn1   botn1  0  dc 0 ac 0
vbn0   botn0  0  dc 0 ac 0
vra8   resa8  0  0
vra7   resa7  0  0
vra6   resa6  0  0
vra5   resa5  0  0
vra4   resa4  0  0
vra3   resa3  0  0
vra2   resa2  0  0
vra1   resa1  0  0
vra0   resa0  0  0
vrb8   resb8  0  0
vrb7   resb7  0  0
vrb6   resb6  0  0
vrb5   resb5  0  0
vrb4   resb4  0  0
vrb3   resb3  0  0
vrb2   resb2  0  0
vrb1   resb1  0  0
vrb0   resb0  0  0

.control
set num_threads=1
let omega = 2*pi*1e6

* weights in fF, bit 0 first; each run makes a plot of its own, so they are
* kept as variables
foreach k 0 1 2 3 4 5 6 7 8
  alter @vbp{$k}[acmag] = 0.5
  alter @vbn{$k}[acmag] = -0.5
  ac lin 1 1meg 1meg
  let weight = 1e15*abs(imag(i(vtopp)) - imag(i(vtopn)))/omega
  set w{$k} = "$&weight"
  alter @vbp{$k}[acmag] = 0
  alter @vbn{$k}[acmag] = 0
end
let unit = ($w0 + $w1 + $w2 + $w3 + $w4 + $w5 + $w6 + $w7 + $w8)/511
let c0 = $w0/unit - 1
let c1 = ($w1 - $w0)/unit - 1
let c2 = ($w2 - $w1 - $w0)/unit - 1
let c3 = ($w3 - $w2 - $w1 - $w0)/unit - 1
let c4 = ($w4 - $w3 - $w2 - $w1 - $w0)/unit - 1
let c5 = ($w5 - $w4 - $w3 - $w2 - $w1 - $w0)/unit - 1
let c6 = ($w6 - $w5 - $w4 - $w3 - $w2 - $w1 - $w0)/unit - 1
let c7 = ($w7 - $w6 - $w5 - $w4 - $w3 - $w2 - $w1 - $w0)/unit - 1
let c8 = ($w8 - $w7 - $w6 - $w5 - $w4 - $w3 - $w2 - $w1 - $w0)/unit - 1
let carry = vector(9)
let carry[0] = c0
let carry[1] = c1
let carry[2] = c2
let carry[3] = c3
let carry[4] = c4
let carry[5] = c5
let carry[6] = c6
let carry[7] = c7
let carry[8] = c8
let carry_error_lsb = vecmax(abs(carry))
let worst_below = vecmin(carry)
if abs(worst_below) = carry_error_lsb
  let carry_error_lsb = worst_below
end
print carry_error_lsb

* loads of the two largest plates of each side
alter @vbp8[acmag] = 1
ac lin 1 1meg 1meg
let load_p8_ff = 1e15*(abs(imag(i(vbp8))) - abs(imag(i(vtopp))))/omega
print load_p8_ff
alter @vbp8[acmag] = 0

alter @vbn8[acmag] = 1
ac lin 1 1meg 1meg
let load_n8_ff = 1e15*(abs(imag(i(vbn8))) - abs(imag(i(vtopn))))/omega
print load_n8_ff
alter @vbn8[acmag] = 0

alter @vbp7[acmag] = 1
ac lin 1 1meg 1meg
let load_p7_ff = 1e15*(abs(imag(i(vbp7))) - abs(imag(i(vtopp))))/omega
print load_p7_ff
alter @vbp7[acmag] = 0

alter @vbn7[acmag] = 1
ac lin 1 1meg 1meg
let load_n7_ff = 1e15*(abs(imag(i(vbn7))) - abs(imag(i(vtopn))))/omega
print load_n7_ff
alter @vbn7[acmag] = 0
.endc
.end
