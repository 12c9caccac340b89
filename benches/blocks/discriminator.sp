* azul-tock discriminator with its trim DAC: input admittance and delay against overdrive
.include ../defaults.spice
.param vthreshold=0.03 overdrive=30m tstep=10n

Vdd vdd 0 {vdd}
Ibias_disc vdd ibias_disc {ibias_disc}
Rbias_disc vdd ibias_disc 1g
Ibias_trim vdd ibias_trim {ibias_trim}
Rbias_trim vdd ibias_trim 1g
Vvth vth 0 {vbl + vthreshold}
Vout out 0 dc {vbl} ac 0 pwl(0 {vbl} {tstep} {vbl} {tstep + 1n} {vbl + vthreshold + overdrive})
Vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
Vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim3 trim3 0 {vdd*floor(code/8)}
Xdiscriminator out vth hit load_a load_b ibias_disc vdd 0 discriminator
Xtrim trim0 trim1 trim2 trim3 load_a load_b ibias_trim vdd 0 trim_dac

* TDC input
Chit hit 0 10f

.control
set wr_vecnames
set wr_singlescale

op
let supply = v(vdd)
let base = v(out)
set supply = "$&supply"
set base = "$&base"
let vth_rest = v(vth)
set vth_rest = "$&vth_rest"

alter Vout ac = 1
ac dec 20 1k 10G
wrdata discriminator_drive_in.txt i(vout)
alter Vout ac = 0

* load_b where the second stage trips: vth bisected until hit sits at half
* the supply with out at rest
let low = $base - 0.04
let high = $base + 0.04
set low = "$&low"
set high = "$&high"
set steps = 24
.include ../bisect.control
let stage2_trip = v(load_b)
set stage2_trip = "$&stage2_trip"
alter vvth dc = $vth_rest

* delay from a 1 ns step of out to each overdrive, threshold 30 mV above
* rest, and the part of it after load_b reaches the second stage's trip
echo "overdrive delay" > discriminator_delay.txt
echo "overdrive stage2" > discriminator_stage2.txt
foreach overdrive 0.01 0.015 0.02 0.03 0.05 0.08 0.13 0.2 0.35 0.6
  alterparam overdrive = $overdrive
  reset
  tran 0.2n 300n
  meas tran edge when v(hit)=$supply/2 rise=1 from=10n
  meas tran stage1 when v(load_b)=$stage2_trip rise=1 from=10n
  let delay = edge - 10.5e-9
  let stage2 = edge - stage1
  echo "$overdrive $&delay" >> discriminator_delay.txt
  echo "$overdrive $&stage2" >> discriminator_stage2.txt
end
.endc
.end
