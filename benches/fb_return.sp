* azul-tock feedback return current after a large hit
.include defaults.spice
.param vin=0.35 step=0.3

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias_krum {ibias_krum}
Vbl vbl 0 {vbl}
Vin in 0 {vin}
Vout out 0 pwl(0 {vbl} 1u {vbl} 1.001u {vbl+step})
Xfeedback in out x x vbl ibias_krum vdd vss csa_feedback

* current into in held at vin: the pair's MB against ML
.control
tran 1n 1.5u
meas tran rest avg i(Vin) from=0.8u to=1u
meas tran held avg i(Vin) from=1.1u to=1.3u
let return_na = (held - rest)*1e9
print return_na
.endc
.end
