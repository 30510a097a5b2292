* sample 6
.option seed=66 klu reltol=2e-3
.end
