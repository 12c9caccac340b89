* azul-tock jitter estimate at 2 fC: .noise at out over the slope at vth
.include defaults.spice
.include channel_top.spice

* reference input for .noise, which needs a source with an AC value
Inoise in 0 dc 0 ac 1

.control
save v(xchannel.out) v(vdd)
.include calibrate.control

* output noise at the baseline, with each device's share
noise v(xchannel.out) inoise dec 20 1k 10G 1
setplot noise1
wrdata noise.txt onoise_spectrum

* noise2 holds every device's noise integrated over the same sweep
setplot noise2
print all > noise_contributions.txt

tran 0.1n 2.1u 1.99u
wrdata edge.txt v(xchannel.out)
echo "threshold = $threshold" > levels.txt
echo "thit = 2e-6" >> levels.txt
.endc
.end
