* azul-tock threshold offset of one mismatch sample at one trim code
.include defaults.spice
.include channel_top.spice

.control
save v(xchannel.out) v(hit) v(vdd) v(vbl)
.include calibrate.control
op
let vbl_pin = v(vbl)
set vbl_pin = "$&vbl_pin"

* static trip with out at its baseline, by bisection of vth
let low = $base - 0.04
let high = $base + 0.04
set low = "$&low"
set high = "$&high"
repeat 14
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vvth dc = $middle
  op
  if v(hit) > $supply/2
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let vtrip = ($low + $high)/2
let threshold_e = ($vbl_pin - vtrip)/$gain*6241.509e15
echo "gain = $gain" > trial.txt
echo "vtrip = $&vtrip" >> trial.txt
echo "threshold_e = $&threshold_e" >> trial.txt
.endc
.end
