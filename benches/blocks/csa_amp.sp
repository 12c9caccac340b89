* azul-tock csa_amp alone: operating point, port admittances and output noise
.include ../defaults.spice

Vdd vdd 0 {vdd}
Ibias_csa vdd ibias_csa {ibias_csa}
Rbias_csa vdd ibias_csa 1g
Vin in 0 dc 0.55 ac 0
Vout out 0 dc {vbl} ac 0
Xamp in out ibias_csa vdd 0 csa_amp

* short-circuit current at out, as a voltage for .noise
Hsense sense 0 Vout 1

.control
set wr_vecnames
set wr_singlescale

* in where the amplifier takes exactly its load current with out at vbl
dc Vin 0.3 0.9 0.5m
meas dc vin when i(vout)=0
set vin = "$&vin"
alter Vin dc = $vin
op
echo "vin = $vin" > csa_amp_op.txt

* the load's current into out with the input device off, the slew limit
let off = $vin - 0.3
set off = "$&off"
alter Vin dc = $off
op
let slew_current = i(vout)
echo "slew_current = $&slew_current" >> csa_amp_op.txt
alter Vin dc = $vin

* port currents with each port driven in turn
alter Vin ac = 1
ac dec 20 1k 10G
wrdata csa_amp_drive_in.txt i(vin) i(vout)
alter Vin ac = 0
alter Vout ac = 1
ac dec 20 1k 10G
wrdata csa_amp_drive_out.txt i(vin) i(vout)
alter Vout ac = 0

noise v(sense) Vin dec 20 1k 10G 1
* the spectra, one plot before the integrated noise
setplot previous
wrdata csa_amp_noise.txt all
.endc
.end
