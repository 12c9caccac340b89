* azul-tock static threshold of one mismatch sample at one trim code
.include defaults.spice
.param thit=20n qhit=2f
.include channel_top.spice

* The trim bench sets gain (0 to measure it here), center (the trip expected,
* as an offset from the baseline), half (the search's half width) and steps.
.control
save v(xchannel.out) v(hit) v(vdd) v(vbl)
op
let supply = v(vdd)
let base = v(xchannel.out)
let vbl_pin = v(vbl)
set supply = "$&supply"
set base = "$&base"
set vbl_pin = "$&vbl_pin"

* gain from the 2 fC hit at 20 ns
if $gain = 0
  tran 0.2n 300n
  meas tran cal_base find v(xchannel.out) at=19n
  meas tran cal_peak max v(xchannel.out) from=20n to=280n
  let cal_gain = (cal_peak - cal_base)/2e-15
  set gain = "$&cal_gain"
end

* static trip with out at its baseline, by bisection of vth
let low = $base + $center - $half
let high = $base + $center + $half
set low = "$&low"
set high = "$&high"
alter vvth dc = $low
op
let hit_low = v(hit)
alter vvth dc = $high
op
let hit_high = v(hit)
if hit_low < $supply/2 | hit_high > $supply/2
  echo "bracketed = 0" > trial.txt
  quit
end
.include bisect.control
let vtrip = ($low + $high)/2
let threshold_e = ($vbl_pin - vtrip)/$gain*6241.509e15
echo "bracketed = 1" > trial.txt
echo "base = $base" >> trial.txt
echo "gain = $gain" >> trial.txt
echo "vtrip = $&vtrip" >> trial.txt
echo "threshold_e = $&threshold_e" >> trial.txt
.endc
.end
