model_broken: a deck whose cell does not exist
vsup vdd 0 1.8
xmissing vdd 0 no_such_cell
.control
op
.endc
.end
