* azul-tock injector test charge into in held at 0.4 V
.include defaults.spice
.param vinj=0.2

Vdd vdd 0 {vdd}
Vin in 0 0.4
Vvinj vinj_source 0 {vinj}
Rvinj vinj_source vinj 10k
Cvinj vinj 0 1p

* Krummenacher reference diode, as in csa_feedback
Ibias_krum vdd ibias_krum {ibias_krum}
Xref ibias_krum ibias_krum 0 0 sky130_fd_pr__nfet_01v8 w=0.83 l=20 ad=0.2407 as=0.2407 pd=2.24 ps=2.24

* The first pulse leaves the timer and the plate as the channel does; the
* second, after 5 us low, is measured.
Vinj inj_source 0 pulse(0 {vdd} 1u 200p 200p 1u 6u)
Rinj inj_source inj 200

Xinjector inj vinj in ibias_krum vdd 0 injector

.control
save i(vin)
tran 1n 8.1u
* meas integ reads low on the sharp edge, so the charge is integrated over
* every time point instead
let q = integ(i(vin))
meas tran q_before find q at=6.95u
meas tran q_after find q at=7.95u
let charge_fc = (q_before - q_after)*1e15
print charge_fc
.endc
.end
