* run at tt
.option seed=1 method=trap reltol=1e-4
.end
