* run at tt
.option seed=2 reltol=1e-5
