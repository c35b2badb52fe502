# Own test input for kiesa/layout/top.py: a cell of two metal3 tracks with one via2 each
drc off
cellname rename (UNNAMED) small
box values 0.000um 0.000um 3.000um 0.300um
paint metal3
box values 0.815um -0.035um 1.185um 0.335um
paint via2
box values 0.000um 0.000um 3.000um 0.300um
label IN c metal3
port make
box values 0.000um 0.700um 2.000um 1.000um
paint metal3
box values 0.000um 0.700um 2.000um 1.000um
label NODE c metal3
quit -noprompt
