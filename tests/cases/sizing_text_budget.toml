# Design file with the kT/C budget written as text
#
# The values come from the tables of architecture.md (The converter, Budgets).
# Every budget holds at the slow corner at 2.5 V and 125 C unless its name
# says otherwise. `kiesa size design/sar10.toml` sizes the unit capacitor from
# this file and data/mim_fit.toml.

kit = "sky130A"

[converter]
resolution_bit = 10
sample_rate_hz = 1.0e6
clock_hz = 16.0e6
cycles_per_conversion = 16
vdd_min_v = 2.5
vdd_nominal_v = 3.3
vdd_max_v = 3.6
# Temperature of the budget corner
temperature_c = 125

# Noise for ENOB 9.0, in LSB rms (LSB = VDD/512). With 0.289 LSB rms of
# quantization the rows below add in quadrature to the 0.546 LSB rms allowed.
[noise]
comparator_lsb_rms = 0.25
kt_c_lsb_rms = "0.05"
distortion_lsb_rms = 0.20
offset_spread_lsb_rms = 0.13
margin_lsb_rms = 0.30

# DNL rows dnl_high and dnl_low of signoff/sar10.limits.toml, and the number
# of standard deviations of capacitor mismatch that must fit inside them
[linearity]
dnl_limit_lsb = 0.5
dnl_sigma_multiple = 4

# Settling time constants
[settling]
track_time_constant_max_ns = 11.0
array_time_constant_max_ns = 3.5

# Supply current at 3.3 V
[supply_current_ua]
array = 15
comparator = 25
bootstrap = 15
drivers = 20
margin = 25

# Device voltages, magnitudes
[device_voltage_v]
gate_source_max = 5.5
gate_drain_max = 5.5
drain_source_max = 10.5

# Comparator offset, 95 % of 40 samples within the limit
[offset]
limit_mv = 10.0
yield_min = 0.95

# Unit capacitor. Each unit is allowed 2.0 um of its own route in
# minimum-width metal3 (met3.1, 0.30 um), about one unit pitch: a unit of
# about 1.2 um plus the capm.2a spacing of 0.84 um. Its capacitance per um is
# the area term across the width plus the fringe term on both edges, from the
# extract section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, variant
# hrhc (high capacitance), because the budget corner ss_2v5_125c of the
# specification table extracts with cap = "high":
#   defaultareacap allm3 metal3 16.3 aF/um2, defaultperimeter allm3 metal3 47.38 aF/um
#   16.3 x 0.30 + 2 x 47.38 = 99.65 aF/um, and 2.0 um x 99.65 aF/um = 0.1993 fF
# Coupling to a neighbouring line (defaultsidewall) is left out, since a unit's
# route runs beside its own plates.
[unit_capacitor]
routing_fraction_max = 0.05
route_length_um = 2.0
route_width_um = 0.30
route_magic_types = "allm3"
route_magic_plane = "metal3"
route_extraction_variant = "hrhc"
route_capacitance_aF_per_um = 99.65
route_capacitance_fF = 0.1993
