* sample 3
.option seed=33 klu reltol=2e-3
.end
