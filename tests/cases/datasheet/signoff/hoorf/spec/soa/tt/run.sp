HOORF device stress: case deck written by the project for the datasheet tests
.param pin   = 0
.end
