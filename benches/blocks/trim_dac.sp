* azul-tock trim_dac on the discriminator that it loads: the threshold's weight of each bit
.include ../defaults.spice

Vdd vdd 0 {vdd}
Ibias_disc vdd ibias_disc {ibias_disc}
Rbias_disc vdd ibias_disc 1g
Ibias_trim vdd ibias_trim {ibias_trim}
Rbias_trim vdd ibias_trim 1g
Vvth vth 0 {vbl}
Vout out 0 {vbl}
Vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
Vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim3 trim3 0 {vdd*floor(code/8)}
Xdiscriminator out vth hit load_a load_b ibias_disc vdd 0 discriminator
Xtrim trim0 trim1 trim2 trim3 load_a load_b ibias_trim vdd 0 trim_dac

.control
op
let supply = v(vdd)
let base = v(out)
set supply = "$&supply"
set base = "$&base"

* static trip at mid-scale and with each bit flipped from it, by bisection
* of vth with out at vbl
echo "code vtrip" > trim_dac_codes.txt
set steps = 14
foreach code 8 9 10 12 0
  alterparam code = $code
  reset
  let low = $base - 0.04
  let high = $base + 0.04
  set low = "$&low"
  set high = "$&high"
.include ../bisect.control
  let vtrip = ($low + $high)/2
  echo "$code $&vtrip" >> trim_dac_codes.txt
end
.endc
.end
