slice_load: bottom-plate capacitance to ground of a connected bit slice
* ============================================================================
* slice_load.sp -- C_B of each bit slice from an .ac run
* ============================================================================

.param units = 256
.param state = 1
.param swing = {0.485*vref}

* ---------------------------------------------------------------- supplies
vdda     vdda        0  {vdd}
vdig     vdig        0  {vdd}
vground  vssa        0  0
vrp_pin  vrp_source  0  {vref}
vrn_pin  vrn_source  0  0
vcm_pin  vcm_source  0  {vcm}
rrp      vrp_source  vrp  1k
rrn      vrn_source  vrn  1k
rcm      vcm_source  vcm  1k

* ---------------------------------------------------------------- logic
* state 1 connects botp to resa (up), state 0 botp to resb (dn)
vup      up_in       0  {vdd*state}
vdn      dn_in       0  {vdd*(1-state)}
vsample  sample_in   0  0
xbuf_up  up     up_in      vdig 0 sg13g2_buf_1
xbuf_dn  dn     dn_in      vdig 0 sg13g2_buf_1
xbuf_pre sample sample_in  vdig 0 sg13g2_buf_4

* ---------------------------------------------------------------- plates
* The plates and the reservoir terminals sit where a connected reservoir
* leaves them, and all four move together, so neither C_k nor the reservoir
* carries any current. Each plate source then sees the slice's capacitance
* on the plate side of the crossbar, which starts from VCM when the bit
* connects. What sits on the reservoir side is precharged with it and only
* adds to its beta.
vplate_p botp  0  dc {vcm + swing*(2*state-1)} ac 1
vplate_n botn  0  dc {vcm - swing*(2*state-1)} ac 1
vres_a   resa  0  dc {vcm + swing} ac 1
vres_b   resb  0  dc {vcm - swing} ac 1

xdut  botp botn resa resb vrp vrn vcm sample up dn vdda vssa bit_slice units={units}

.control
set num_threads=1
let omega = 2*pi*1e6
let sizes = vector(9)
let high = vector(9)
let k = 0
foreach size 256 128 64 32 16 8 4 2 1
  let sizes[k] = $size
  alterparam units = $size
  let worst = 0
  foreach side 1 0
    alterparam state = $side
    reset
    ac lin 1 1e6 1e6
    let on_p = abs(imag(i(vplate_p)))/omega
    let on_n = abs(imag(i(vplate_n)))/omega
    if on_p > worst
      let worst = on_p
    end
    if on_n > worst
      let worst = on_n
    end
    destroy all
  end
  let high[k] = worst
  let k = k + 1
end

* ---------------------------------------------------------------- report
let c_b_256_ff = 1e15*high[0]
let c_b_128_ff = 1e15*high[1]
let c_b_64_ff = 1e15*high[2]
let c_b_32_ff = 1e15*high[3]
let c_b_16_ff = 1e15*high[4]
let c_b_8_ff = 1e15*high[5]
let c_b_4_ff = 1e15*high[6]
let c_b_2_ff = 1e15*high[7]
let c_b_1_ff = 1e15*high[8]
print c_b_256_ff c_b_128_ff c_b_64_ff c_b_32_ff c_b_16_ff c_b_8_ff c_b_4_ff c_b_2_ff c_b_1_ff
.endc
.end
