* Clean pair netlist with a port the layout lacks

.subckt clean_pair DA DB GA GB S B EN
.ends
