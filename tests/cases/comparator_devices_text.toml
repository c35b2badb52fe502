# Comparator design whose device table is a line of text
[comparator]
cell = "sar10_comp"
devices = "input_p nfet 6 x 5/1"
