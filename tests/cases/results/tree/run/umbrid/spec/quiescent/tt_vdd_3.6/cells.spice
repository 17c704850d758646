* The cells of bench quiescent
* umbrid_pass, extracted by the project
* umbrid_pass
.subckt umbrid_pass VIN GATE VOUT SENSE
.ends umbrid_pass
