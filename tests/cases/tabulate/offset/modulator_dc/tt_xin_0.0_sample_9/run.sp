* sample 9
.option seed=99 klu reltol=2e-3
.end
