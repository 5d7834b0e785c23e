HOORF power-up: case deck written by the project for the datasheet tests
Xant     antp   antn   rfp    rfn    env    antenna  pdbm=-8
.end
