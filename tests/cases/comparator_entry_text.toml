# Device of the drawn comparator replaced by text instead of a table
[comparator.devices]
input_p = "nfet 6 x 5/1"
