* azul-tock CSA output after one hit, out to 20 us for the baseline's slow return
.include defaults.spice
.param qhit=10f
.include channel_top.spice

.control
save v(xchannel.out)
tran 1n 22u 1.9u
meas tran base find v(xchannel.out) at=1.999u
wrdata out.txt v(xchannel.out)
echo "base = $&base" > levels.txt
echo "thit = 2e-6" >> levels.txt
.endc
.end
