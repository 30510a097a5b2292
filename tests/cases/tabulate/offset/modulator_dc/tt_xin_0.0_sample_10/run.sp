* sample 10
.option seed=110 klu reltol=2e-3
.end
