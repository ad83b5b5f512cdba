Pole-zero decoder check

.include $ROOT/spice/pz_decoder_cosim.spice

.param npz=25 vdd=1.2

* Split the unit count into pin levels
* Codes outside 0 to 63 are limited first, because the pins would wrap.
.param pz_code={max(0, min(63, floor(npz)))}
.param pz_bit0={vdd * (floor(pz_code / 1) - 2 * floor(pz_code / 2))}
.param pz_bit1={vdd * (floor(pz_code / 2) - 2 * floor(pz_code / 4))}
.param pz_bit2={vdd * (floor(pz_code / 4) - 2 * floor(pz_code / 8))}
.param pz_bit3={vdd * (floor(pz_code / 8) - 2 * floor(pz_code / 16))}
.param pz_bit4={vdd * (floor(pz_code / 16) - 2 * floor(pz_code / 32))}
.param pz_bit5={vdd * (floor(pz_code / 32) - 2 * floor(pz_code / 64))}

* Drive the supply and code pins
Vdd vdd 0 {vdd}
Vn0 n0 0 {pz_bit0}
Vn1 n1 0 {pz_bit1}
Vn2 n2 0 {pz_bit2}
Vn3 n3 0 {pz_bit3}
Vn4 n4 0 {pz_bit4}
Vn5 n5 0 {pz_bit5}

* Place the decoder
Xdecoder n0 n1 n2 n3 n4 n5
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19
+ en20 en21 en22 en23 en24 en25 en26 en27 en28 en29
+ vdd 0 pz_decoder

* Pass the code and threshold to the control section
.csparam npz_value={npz}
.csparam threshold={vdd / 2}

.control
set num_threads=1
tran 0.1n 20n

* Count the enables above half supply
* A high enable above a low one breaks the thermometer code.
let last = length(time) - 1
let count = 0
let misordered = 0
let below = 1
let index = 0
while index < 30
  set pin = en{$&index}
  let high = v($pin)[last] > threshold
  if high
    let count = count + 1
  end
  if high and not below
    let misordered = misordered + 1
  end
  let below = high
  let index = index + 1
end

echo npz = $&npz_value
echo misordered = $&misordered
echo enabled = $&count
.endc

.end
