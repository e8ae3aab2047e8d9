* run at tt
.option seed=4 method=trap reltol=1e-4
.end
