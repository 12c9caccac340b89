* azul-tock trim DAC, each code's differential output against the line through codes 0 and 15
.include defaults.spice

Vdd vdd 0 {vdd}
Ibias_trim vdd ibias_trim {ibias_trim}
Rbias_trim vdd ibias_trim 1g

* the discriminator's first stage holds both outputs near 0.6 V
Vload_a load_a 0 0.6
Vload_b load_b 0 0.6

Vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
Vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim3 trim3 0 {vdd*floor(code/8)}
Xdac trim0 trim1 trim2 trim3 load_a load_b ibias_trim vdd 0 trim_dac

.control
* end points
alterparam code = 0
reset
op
let sunk = i(vload_b) - i(vload_a)
set first = "$&sunk"
alterparam code = 15
reset
op
let sunk = i(vload_b) - i(vload_a)
set last = "$&sunk"

* every other code against the line
set worst = 0
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alterparam code = $code
  reset
  op
  let step = (($last) - ($first))/15
  let error = abs((i(vload_b) - i(vload_a) - ($first))/step - $code)
  if error > $worst
    set worst = "$&error"
  end
end
let inl_lsb = $worst
let lsb_na = (($last) - ($first))/15*1e9
print inl_lsb lsb_na
.endc
.end
