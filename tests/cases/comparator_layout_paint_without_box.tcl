# spare unit 1: nfet W 1 L 0.5
paint mvndiff
