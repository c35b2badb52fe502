# Neighbour test: a Tcl that draws no unit
drc off
box values 0.000um 0.000um 1.000um 1.000um
paint metal3
quit -noprompt
