* The cells of bench trim
* umbrid_pass, extracted by the project
* umbrid_pass
.subckt umbrid_pass VIN GATE VOUT SENSE
.ends umbrid_pass
