* azul-tock discriminator delay from a step on out at 30 mV of overdrive
.include defaults.spice
.param vbase=0.4 vthreshold=0.03 overdrive=30m tstep=2u

Vdd vdd 0 {vdd}
Ibias_disc vdd ibias_disc {ibias_disc}
Vvth vth 0 {vbase + vthreshold}
Vout out 0 pwl(0 {vbase} {tstep} {vbase} {tstep + 1n} {vbase + vthreshold + overdrive})
Xdiscriminator out vth hit load_a load_b ibias_disc vdd 0 discriminator

* TDC input
Chit hit 0 10f

.control
save v(hit) v(vdd)
tran 0.1n 2.2u 1.9u
meas tran supply find v(vdd) at=1.99u
meas tran edge when v(hit)=supply/2 rise=1 from=2u
let delay_ns = (edge - 2e-6 - 0.5e-9)*1e9
print delay_ns
.endc
.end
