* sample 7
.option seed=77 klu reltol=2e-3
.end
