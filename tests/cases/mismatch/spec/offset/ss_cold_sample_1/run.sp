* run at ss_cold
.option seed=1 reltol=1e-5
