HOORF thresholds: case deck written by the project for the datasheet tests, seed line only
.option seed=1009 method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17
.end
