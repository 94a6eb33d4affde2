* integrator1 ports for the netlist preparation test
.subckt integrator1 inp vgp fbn vss
.ends integrator1
