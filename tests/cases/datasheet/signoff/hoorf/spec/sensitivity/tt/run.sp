HOORF rectifier sensitivity: case deck written by the project for the datasheet tests
.param vrect = 1.2
.control
set itarget = 1.2e-6
.endc
.end
