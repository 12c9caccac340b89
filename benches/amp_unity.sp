* azul-tock CSA amplifier unity-gain frequency with its load on out
.include defaults.spice

Vdd vdd 0 {vdd}
Ibias_csa vdd ibias_csa {ibias_csa}
Xamp in out ibias_csa vdd 0 csa_amp

* 1 TOhm from out holds in at its own operating point, and the 1 F
* capacitor brings the test signal past it from 1 kHz up
Rhold out in 1t
Cdrive drive in 1
Vdrive drive 0 dc 0 ac 1

* what the other blocks put on out near the crossing (Cf with in held, the
* Krummenacher pair, the discriminator's input and the 5 fF wire between
* blocks), 82 fF at typical on their schematics
Cload out 0 80f

.control
save v(out) v(in)
ac dec 40 1k 10G
meas ac unity when vdb(out)=0 fall=1
let unity_mhz = unity/1e6
print unity_mhz
.endc
.end
