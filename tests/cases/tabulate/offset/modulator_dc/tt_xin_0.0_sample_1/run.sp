* sample 1
.option seed=11 klu reltol=2e-3
.end
