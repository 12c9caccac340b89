* bench defaults, before any deck or configuration value
.param csens=100f ileak=0 qhit=2f thit=2u qcal=0
.param vbl=0.4 vth_above=0.3 vinj=0.2 tinj=1 winj=1u code=8
.param ramp=1 tramp=10u ramp_vth=0 tramp_vth=1u lramp_vth=10u
.param ibias_csa=0.2u ibias_krum=0.2u ibias_disc=0.2u ibias_trim=0.2u
