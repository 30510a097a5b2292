* sample 4
.option seed=44 klu reltol=2e-3
.end
