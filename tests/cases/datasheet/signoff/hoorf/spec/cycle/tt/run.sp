HOORF cycle: case deck written by the project for the datasheet tests
Xdut   antp antn rfp rfn vstore vload vref ready 0  harvester
Xant   antp antn rfp rfn env                        antenna pdbm=-8
.end
