* azul-tock opposite edge of the injector at 10 fC
.include defaults.spice
.param tinj=2u winj=3u vinj=1.0 qhit=0
.include channel_top.spice

.control
save v(xchannel.out) v(hit) v(vdd) v(inj)
.include calibrate.control

* 10 fC test charge at 2 us, inj falls at 5 us, hit watched for 10 us after
tran 1n 15u 1.5u
meas tran rise when v(inj)=0.9 rise=1
meas tran fall when v(inj)=0.9 fall=1
wrdata hit.txt v(hit)
echo "vdd = $supply" > levels.txt
echo "rise = $&rise" >> levels.txt
echo "fall = $&fall" >> levels.txt
.endc
.end
