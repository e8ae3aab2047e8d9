* run at tt
.option seed=2 method=trap reltol=1e-4
.end
