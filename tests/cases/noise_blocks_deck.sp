* jitter case: the channel built from each block's own extraction
.include cells.spice
.param csens=100f

.subckt channel in hit vbl vth ibias_csa ibias_krum vdd vss
Xamp in out ibias_csa vdd vss csa_amp
Xfeedback in out x x vbl ibias_krum vdd vss csa_feedback
Xdiscriminator out vth hit vdd vss discriminator
Cwire_out out vss 5f
.ends channel

Vdd vdd 0 1.8
Vvbl vbl_source 0 0.4
Rvbl vbl_source vbl 10k
Csens in 0 {csens}
Xchannel in hit vbl vth ibias_csa ibias_krum vdd 0 channel
Inoise in 0 dc 0 ac 1

.control
save v(xchannel.out)
noise v(xchannel.out) inoise dec 20 1k 10G 1
.endc
.end
