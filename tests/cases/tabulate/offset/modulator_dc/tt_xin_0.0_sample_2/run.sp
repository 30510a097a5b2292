* sample 2
.option seed=22 klu reltol=2e-3
.end
