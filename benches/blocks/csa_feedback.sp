* azul-tock csa_feedback alone: operating point, port admittances, return current and noise
.include ../defaults.spice
.param vin_amp=0.55

Vdd vdd 0 {vdd}
Ibias_krum vdd ibias_krum {ibias_krum}
Rbias_krum vdd ibias_krum 1g
Vvbl vbl_source 0 {vbl}
Rvbl vbl_source vbl 10k
Cvbl vbl 0 1p
Vin in 0 dc {vin_amp} ac 0
Vout out 0 dc {vbl} ac 0
Vx x 0 dc 0.3 ac 0
Xfeedback in out x x vbl ibias_krum vdd 0 csa_feedback

* short-circuit currents at in and x, as voltages for .noise
Hsense_in sense_in 0 Vin 1
Hsense_x sense_x 0 Vx 1

.control
set wr_vecnames
set wr_singlescale

* x where ML sinks exactly what MB sources into in with out at vbl, as the
* leakage loop settles at zero leakage
dc Vx 0 1.2 0.5m
meas dc vx when i(vin)=0
set vx = "$&vx"
alter Vx dc = $vx
op
let rest_out = v(out)
let return_out = v(out) + 0.3
set rest_out = "$&rest_out"
set return_out = "$&return_out"
echo "vx = $vx" > csa_feedback_op.txt

* return current: the whole tail in MB, ML as at rest
alter Vout dc = $return_out
op
let return_in = -i(vin)
let return_x = -i(vx)
echo "return_in = $&return_in" >> csa_feedback_op.txt
echo "return_x = $&return_x" >> csa_feedback_op.txt
alter Vout dc = $rest_out

alter Vin ac = 1
ac dec 20 1k 10G
wrdata csa_feedback_drive_in.txt i(vin) i(vout) i(vx)
alter Vin ac = 0
alter Vout ac = 1
ac dec 20 1k 10G
wrdata csa_feedback_drive_out.txt i(vin) i(vout) i(vx)
alter Vout ac = 0
alter Vx ac = 1
ac dec 20 1k 10G
wrdata csa_feedback_drive_x.txt i(vin) i(vout) i(vx)
alter Vx ac = 0

* the spectra, one plot before the integrated noise
noise v(sense_in) Vin dec 20 1k 10G 1
setplot previous
wrdata csa_feedback_noise_in.txt all
noise v(sense_x) Vx dec 20 1k 10G 1
setplot previous
wrdata csa_feedback_noise_x.txt all
.endc
.end
