* azul-tock channel

.subckt channel in hit vbl vth vinj inj trim0 trim1 trim2 trim3 ibias_csa ibias_krum ibias_disc ibias_trim vdd vss

Xamp in out ibias_csa vdd vss csa_amp
Xfeedback in out x x vbl ibias_krum vdd vss csa_feedback
Xdiscriminator out vth hit load_a load_b ibias_disc vdd vss discriminator
Xtrim trim0 trim1 trim2 trim3 load_a load_b ibias_trim vdd vss trim_dac
* The injector's slow plate return mirrors its ramp currents from the
* Krummenacher bias, so the returned current tracks IK.
Xinjector inj vinj in ibias_krum vdd vss injector

.ends channel
