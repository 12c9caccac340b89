* azul-tock edges, overshoot and settling after a hit of hole polarity
.include defaults.spice
.param qhit=-10f
.include channel_top.spice

.control
save v(xchannel.out) v(hit) v(vdd)
.include calibrate.control
tran 1n 10u 1.9u
wrdata hit.txt v(hit)
wrdata out.txt v(xchannel.out)
echo "vdd = $supply" > levels.txt
echo "base = $base" >> levels.txt
echo "thit = 2e-6" >> levels.txt
.endc
.end
