* azul-tock threshold against trim code
.include defaults.spice
.include channel_top.spice

.control
save v(xchannel.out) v(hit) v(vdd)
.include calibrate.control
echo "gain = $gain" > trips.txt

* static trip of each code, by bisection of vth on the operating point
* A vth ramp adds the discriminator's delay to each trip, and that delay
* changes with the sink nodes that a code switches onto load_b, by 0.2 mV
* and more at 0.5 mV/us. hit must then be at its rails 1 mV either side of the
* trip, and a code where it is not leaves a line that is no number.
set steps = 13
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  let low = $base - 0.04
  let high = $base + 0.04
  set low = "$&low"
  set high = "$&high"
.include bisect.control
  let vtrip = ($low + $high)/2
  let edge_low = vtrip - 1e-3
  let edge_high = vtrip + 1e-3
  set vtrip = "$&vtrip"
  set edge_low = "$&edge_low"
  set edge_high = "$&edge_high"
  alter vvth dc = $edge_low
  op
  let hit_low = v(hit)
  set hit_low = "$&hit_low"
  alter vvth dc = $edge_high
  op
  if $hit_low > $supply*0.9 & v(hit) < $supply*0.1
    echo "$code $vtrip" >> trips.txt
  else
    echo "$code no-trip" >> trips.txt
  end
end
.endc
.end
