# sigma(dVt) = a_vt_mV_um / sqrt(W L) and sigma(dbeta/beta) = a_beta_pct_um / sqrt(W L)
# for the difference of a pair, W and L in um, from the kit's own mismatch draws in ngspice.
# a_beta_pct_um is the part of the beta spread that does not follow dVt.

process = "tt_mm"
temperature_C = 27
pairs_per_area = 200
drain_source_V = 2
threshold_current_uA_per_square = 0.1
beta_currents_uA_per_square = [4, 16]
a_beta_limit_pct_um = 0.01

[nfet_g5v0d10v5]
a_vt_mV_um = 11.512
a_vt_standard_error_mV_um = 0.289
area_exponent = -0.5177
a_beta_pct_um = 0.000370
apparent_a_beta_pct_um = 0.1145

# Hand calculation: sqrt(2) sw_mm_vth0 mismatch_factor MC_MM_SWITCH
kit_device_vt_mV_um = 8.200
kit_a_vt_mV_um = 11.597

[[nfet_g5v0d10v5.area]]
width_um = 1.00
length_um = 0.50
pairs = 200
seed = 1
mean_vt_V = 0.6919
mean_beta_uA_per_V2 = 230.286
sigma_vt_mV = 17.5453
pelgrom_vt_mV = 16.2810
sigma_beta_pct = 0.17264
beta_vt_slope_per_V = -0.0984
independent_sigma_beta_pct = 0.0013937

[[nfet_g5v0d10v5.area]]
width_um = 4.00
length_um = 1.00
pairs = 200
seed = 2
mean_vt_V = 0.7665
mean_beta_uA_per_V2 = 369.726
sigma_vt_mV = 5.7718
pelgrom_vt_mV = 5.7562
sigma_beta_pct = 0.05420
beta_vt_slope_per_V = -0.0939
independent_sigma_beta_pct = 0.0001400

[[nfet_g5v0d10v5.area]]
width_um = 8.00
length_um = 2.00
pairs = 200
seed = 3
mean_vt_V = 0.7675
mean_beta_uA_per_V2 = 341.133
sigma_vt_mV = 2.5516
pelgrom_vt_mV = 2.8781
sigma_beta_pct = 0.02468
beta_vt_slope_per_V = -0.0967
independent_sigma_beta_pct = 0.0000354

[[nfet_g5v0d10v5.area]]
width_um = 16.00
length_um = 4.00
pairs = 200
seed = 4
mean_vt_V = 0.7668
mean_beta_uA_per_V2 = 363.538
sigma_vt_mV = 1.4867
pelgrom_vt_mV = 1.4390
sigma_beta_pct = 0.01608
beta_vt_slope_per_V = -0.1081
independent_sigma_beta_pct = 0.0000091

[pfet_g5v0d10v5]
a_vt_mV_um = 17.440
a_vt_standard_error_mV_um = 0.437
area_exponent = -0.5011
a_beta_pct_um = 0.000175
apparent_a_beta_pct_um = 0.4468

# Hand calculation: sqrt(2) sw_mm_vth0 mismatch_factor MC_MM_SWITCH
kit_device_vt_mV_um = 12.000
kit_a_vt_mV_um = 16.971

[[pfet_g5v0d10v5.area]]
width_um = 1.00
length_um = 0.50
pairs = 200
seed = 5
mean_vt_V = 0.8263
mean_beta_uA_per_V2 = 60.387
sigma_vt_mV = 24.6051
pelgrom_vt_mV = 24.6642
sigma_beta_pct = 0.57419
beta_vt_slope_per_V = -0.2334
independent_sigma_beta_pct = 0.0000559

[[pfet_g5v0d10v5.area]]
width_um = 4.00
length_um = 1.00
pairs = 200
seed = 6
mean_vt_V = 1.0080
mean_beta_uA_per_V2 = 122.619
sigma_vt_mV = 8.5519
pelgrom_vt_mV = 8.7201
sigma_beta_pct = 0.19284
beta_vt_slope_per_V = -0.2255
independent_sigma_beta_pct = 0.0001064

[[pfet_g5v0d10v5.area]]
width_um = 8.00
length_um = 2.00
pairs = 200
seed = 7
mean_vt_V = 1.0342
mean_beta_uA_per_V2 = 119.638
sigma_vt_mV = 4.6015
pelgrom_vt_mV = 4.3601
sigma_beta_pct = 0.13530
beta_vt_slope_per_V = -0.2940
independent_sigma_beta_pct = 0.0000717

[[pfet_g5v0d10v5.area]]
width_um = 16.00
length_um = 4.00
pairs = 200
seed = 8
mean_vt_V = 1.0545
mean_beta_uA_per_V2 = 112.928
sigma_vt_mV = 2.1066
pelgrom_vt_mV = 2.1800
sigma_beta_pct = 0.05677
beta_vt_slope_per_V = -0.2695
independent_sigma_beta_pct = 0.0000200
