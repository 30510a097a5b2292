* sample 5
.option seed=55 klu reltol=2e-3
.end
