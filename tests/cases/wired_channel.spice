* flat channel over extracted blocks, capacitors only
.subckt channel in hit vdd vss
X0 xamp_drain in vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
C0 in vss 6f
Cw1 in out 1.2e-15
C2 out vss 3.5f
C3 xamp_drain vss 1f
.ends channel
.subckt csa_amp in out vdd vss
C0 in vss 2f
C1 out vss 2.5f
.ends csa_amp
.subckt csa_feedback in out x xg vbl ibias_krum vdd vss
Cw0 in out 0.9f
C1 in vss 1.1f
.ends csa_feedback
.subckt injector inj vinj in ibias_krum vdd vss
C0 in vss 0.5f
.ends injector
.subckt discriminator out vth hit load_a load_b ibias_disc vdd vss
C0 out vss 0.3f
.ends discriminator
