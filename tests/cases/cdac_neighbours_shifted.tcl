# Neighbour test: unit XP0_1 drawn 5 nm to the right of the grid
drc off
cellname rename (UNNAMED) sar10_cdac
# unit XR0: ring dummy at x 0 um, row 0, VSS
box values 0.000um 0.000um 1.430um 1.430um
paint mimcap
box values 0.555um 0.080um 0.875um 0.400um
paint mimcc
# unit XR1: ring dummy at x 2.91 um, row 0, VSS
box values 2.910um 0.000um 4.340um 1.430um
paint mimcap
box values 3.465um 0.080um 3.785um 0.400um
paint mimcc
# unit XR2: ring dummy at x 5.82 um, row 0, VSS
box values 5.820um 0.000um 7.250um 1.430um
paint mimcap
box values 6.375um 0.080um 6.695um 0.400um
paint mimcc
# unit XR3: ring dummy at x 8.73 um, row 0, VSS
box values 8.730um 0.000um 10.160um 1.430um
paint mimcap
box values 9.285um 0.080um 9.605um 0.400um
paint mimcc
# unit XR4: ring dummy at x 0 um, row 1, VSS
box values 0.000um 2.910um 1.430um 4.340um
paint mimcap
box values 0.555um 2.990um 0.875um 3.310um
paint mimcc
# unit XP0_0: side P group DP0, row 1 column 1
box values 2.910um 2.910um 4.340um 4.340um
paint mimcap
box values 3.465um 2.990um 3.785um 3.310um
paint mimcc
# unit XP0_1: side P group DP0, row 1 column 2
box values 5.825um 2.910um 7.255um 4.340um
paint mimcap
box values 6.380um 2.990um 6.700um 3.310um
paint mimcc
# unit XR5: ring dummy at x 8.73 um, row 1, VSS
box values 8.730um 2.910um 10.160um 4.340um
paint mimcap
box values 9.285um 2.990um 9.605um 3.310um
paint mimcc
# unit XR6: ring dummy at x 0 um, row 2, VSS
box values 0.000um 5.820um 1.430um 7.250um
paint mimcap
box values 0.555um 5.900um 0.875um 6.220um
paint mimcc
# unit XP0_2: side P group DP0, row 2 column 1
box values 2.910um 5.820um 4.340um 7.250um
paint mimcap
box values 3.465um 5.900um 3.785um 6.220um
paint mimcc
# unit XP0_3: side P group DP0, row 2 column 2
box values 5.820um 5.820um 7.250um 7.250um
paint mimcap
box values 6.375um 5.900um 6.695um 6.220um
paint mimcc
# unit XR7: ring dummy at x 8.73 um, row 2, VSS
box values 8.730um 5.820um 10.160um 7.250um
paint mimcap
box values 9.285um 5.900um 9.605um 6.220um
paint mimcc
# unit XR8: ring dummy at x 0 um, row 3, VSS
box values 0.000um 8.730um 1.430um 10.160um
paint mimcap
box values 0.555um 8.810um 0.875um 9.130um
paint mimcc
# unit XR9: ring dummy at x 2.91 um, row 3, VSS
box values 2.910um 8.730um 4.340um 10.160um
paint mimcap
box values 3.465um 8.810um 3.785um 9.130um
paint mimcc
# unit XR10: ring dummy at x 5.82 um, row 3, VSS
box values 5.820um 8.730um 7.250um 10.160um
paint mimcap
box values 6.375um 8.810um 6.695um 9.130um
paint mimcc
# unit XR11: ring dummy at x 8.73 um, row 3, VSS
box values 8.730um 8.730um 10.160um 10.160um
paint mimcap
box values 9.285um 8.810um 9.605um 9.130um
paint mimcc
quit -noprompt
