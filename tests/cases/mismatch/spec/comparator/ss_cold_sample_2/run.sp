* run at ss_cold
.option seed=2 reltol=1e-5
