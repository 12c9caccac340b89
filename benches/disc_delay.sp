* azul-tock discriminator delay from a step on out at 30 mV of overdrive
.include defaults.spice
.param vbase=0.4 vthreshold=0.03 overdrive=30m tstep=2u

Vdd vdd 0 {vdd}
Ibias_disc vdd ibias_disc {ibias_disc}
Rbias_disc vdd ibias_disc 1g
Vvth vth 0 {vbase + vthreshold}
Vout out 0 pwl(0 {vbase} {tstep} {vbase} {tstep + 1n} {vbase + vthreshold + overdrive})
Xdiscriminator out vth hit load_a load_b ibias_disc vdd 0 discriminator

* trim DAC on the load, as in the channel
Ibias_trim vdd ibias_trim {ibias_trim}
Rbias_trim vdd ibias_trim 1g
Vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
Vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim3 trim3 0 {vdd*floor(code/8)}
Xtrim trim0 trim1 trim2 trim3 load_a load_b ibias_trim vdd 0 trim_dac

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
