* azul-tock injector alone: admittance and noise at in with inj low
.include ../defaults.spice
.param vin_amp=0.55

Vdd vdd 0 {vdd}
Ibias_krum vdd ibias_krum {ibias_krum}
Rbias_krum vdd ibias_krum 1g
Vvinj vinj_source 0 {vinj}
Rvinj vinj_source vinj 10k
Cvinj vinj 0 1p
Vinj inj 0 0
Vin in 0 dc {vin_amp} ac 0
Xinjector inj vinj in ibias_krum vdd 0 injector

* short-circuit current at in, as a voltage for .noise
Hsense sense 0 Vin 1

.control
set wr_vecnames
set wr_singlescale
alter Vin ac = 1
ac dec 20 1k 10G
wrdata injector_drive_in.txt i(vin)
alter Vin ac = 0

* the spectra, one plot before the integrated noise
noise v(sense) Vin dec 20 1k 10G 1
setplot previous
wrdata injector_noise.txt all
.endc
.end
