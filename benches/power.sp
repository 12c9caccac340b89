* azul-tock idle power from a transient
.include defaults.spice
.include channel_top.spice

.control
save i(vdd) v(vdd) v(xchannel.out)

* threshold at its working level, because a vth far above the baseline
* leaves the discriminator steered to one side and its load_b floor on
.include calibrate.control

tran 1n 2u
meas tran supply_current avg i(vdd) from=1u to=2u
meas tran supply find v(vdd) at=2u
let power_uw = -supply_current*supply*1e6
print power_uw
.endc
.end
