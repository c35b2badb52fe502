# sigma(C)/C = coefficient_um / sqrt((w + edge_growth_um) (l + edge_growth_um))
# for sky130_fd_pr__cap_mim_m3_1, from the kit's own mismatch draws in ngspice.
# Relative values are fractions, so 0.0047 um is 0.47 %um.

device = "sky130_fd_pr__cap_mim_m3_1"
process = "tt_mm"
seed = 1
samples_per_size = 200
frequency_hz = 1e+06

# Fit
coefficient_um = 0.004646
coefficient_standard_error_um = 0.000104
area_exponent = -0.5229

# Kit values; the measured ones come from the simulated means
kit_coefficient_um = 0.004700
edge_growth_um = 0.1500
density_fF_per_um2 = 2.0000
measured_edge_growth_um = 0.15005
measured_density_fF_per_um2 = 2.00001

[[size]]
side_um = 1.00
effective_area_um2 = 1.3225
samples = 200
mean_fF = 2.64566
sigma_relative = 0.0042089
pelgrom_relative = 0.0040402

[[size]]
side_um = 2.00
effective_area_um2 = 4.6225
samples = 200
mean_fF = 9.24632
sigma_relative = 0.0022947
pelgrom_relative = 0.0021610

[[size]]
side_um = 4.00
effective_area_um2 = 17.2225
samples = 200
mean_fF = 34.44531
sigma_relative = 0.0010995
pelgrom_relative = 0.0011196

[[size]]
side_um = 8.00
effective_area_um2 = 66.4225
samples = 200
mean_fF = 132.83808
sigma_relative = 0.0005552
pelgrom_relative = 0.0005701

[[size]]
side_um = 16.00
effective_area_um2 = 260.8225
samples = 200
mean_fF = 521.66049
sigma_relative = 0.0002690
pelgrom_relative = 0.0002877
