# Comparator design without a device table
[comparator]
cell = "sar10_comp"
