* the channel's blocks wired as in the channel, with the loop to be probed
* joined through the probe sources of the deck
.include fixture.spice
Xamp in out ibias_csa vdd 0 csa_amp
Xfeedback in out_feedback x xg vbl ibias_krum vdd 0 csa_feedback
Xdiscriminator out vth hit load_a load_b ibias_disc vdd 0 discriminator
Xtrim trim0 trim1 trim2 trim3 load_a load_b ibias_trim vdd 0 trim_dac
Xinjector inj vinj in ibias_krum vdd 0 injector
Cwire_in in 0 5f
Cwire_out out 0 5f
