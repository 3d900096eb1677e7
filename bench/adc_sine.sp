adc_sine: coherent tone near Nyquist on the whole converter
* ----------------------------------------------------------------------------
* adc_sine.sp  --  32-point coherent tone at 2 MS/s
* ----------------------------------------------------------------------------
* 15 cycles in 32 conversions, -0.5 dBFS of the typical full scale, after
* power-up and one discarded conversion.  The record goes to codes.txt.

.include bench/adc_sine_tone.inc
.param slow_pin=0
.include bench/converter.inc

vinp  inp_pin  0  sin({vcm}  { tone_amplitude/2} {tone_frequency})
vinn  inn_pin  0  sin({vcm}  {-tone_amplitude/2} {tone_frequency})

.control
save v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(drdy) v(vdda)
tran 0.5n 16.95u

* ---- readout, half a clock into each data-ready cycle
* The first conversion, from 406.25 ns, raises no DRDY, so the record
* starts with the second. A code stays at -1 where a measure fails or DRDY
* is low, so the record is refused.
let codes = vector(32) * 0 - 1
let n = 0
while n < 32
  let at = 1406.25e-9 + n * 500e-9 + 15.625e-9
  unlet rdy d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 half
  meas tran half find v(vdda) at=$&at
  meas tran rdy find v(drdy) at=$&at
  meas tran d9 find v(dout9) at=$&at
  meas tran d8 find v(dout8) at=$&at
  meas tran d7 find v(dout7) at=$&at
  meas tran d6 find v(dout6) at=$&at
  meas tran d5 find v(dout5) at=$&at
  meas tran d4 find v(dout4) at=$&at
  meas tran d3 find v(dout3) at=$&at
  meas tran d2 find v(dout2) at=$&at
  meas tran d1 find v(dout1) at=$&at
  meas tran d0 find v(dout0) at=$&at
  let half = half / 2
  if rdy gt half
    let codes[n] = (d9 gt half)*512 + (d8 gt half)*256 + (d7 gt half)*128 + (d6 gt half)*64 + (d5 gt half)*32 + (d4 gt half)*16 + (d3 gt half)*8 + (d2 gt half)*4 + (d1 gt half)*2 + (d0 gt half)
  end
  let n = n + 1
end
echo $&codes > codes.txt
.endc
.end
