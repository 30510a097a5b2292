* sample 8
.option seed=88 klu reltol=2e-3
.end
