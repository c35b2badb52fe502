# spare unit 1: nfet W 1 L 0.5
box values 1.000um 1.000um 2.000um 2.000um
paint mvndiff
box values 1.250um 0.870um 1.750um 2.500um
paint poly
box values 0.000um 0.000um 3.000um 0.500um
paint mvpsd
box values 0.000um 2.900um 3.000um 3.400um
paint mvpsd
box values 0.000um 0.500um 0.500um 2.900um
paint mvpsd
box values 2.500um 0.500um 3.000um 2.900um
paint mvpsd
box values 0.165um 0.165um 2.835um 0.335um
paint mvpsc
box values 0.165um 3.065um 2.835um 3.235um
paint mvpsc
box values 0.165um 0.840um 0.335um 2.560um
paint mvpsc
box values 2.665um 0.840um 2.835um 2.560um
paint mvpsc
box values 0.085um 0.085um 2.915um 0.415um
paint li
box values 0.085um 2.985um 2.915um 3.315um
paint li
box values 0.085um 0.085um 0.415um 3.315um
paint li
box values 2.585um 0.085um 2.915um 3.315um
paint li
# spare unit 1: nfet W 1 L 0.5
box values 1.000um 1.000um 2.000um 2.000um
paint mvndiff
box values 1.250um 0.870um 1.750um 2.500um
paint poly
box values 0.000um 0.000um 3.000um 0.500um
paint mvpsd
box values 0.000um 2.900um 3.000um 3.400um
paint mvpsd
box values 0.000um 0.500um 0.500um 2.900um
paint mvpsd
box values 2.500um 0.500um 3.000um 2.900um
paint mvpsd
box values 0.165um 0.165um 2.835um 0.335um
paint mvpsc
box values 0.165um 3.065um 2.835um 3.235um
paint mvpsc
box values 0.165um 0.840um 0.335um 2.560um
paint mvpsc
box values 2.665um 0.840um 2.835um 2.560um
paint mvpsc
box values 0.085um 0.085um 2.915um 0.415um
paint li
box values 0.085um 2.985um 2.915um 3.315um
paint li
box values 0.085um 0.085um 0.415um 3.315um
paint li
box values 2.585um 0.085um 2.915um 3.315um
paint li
