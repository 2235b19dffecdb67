# Primitive sizes

# Cross-coupled pair: width and fingers of one device
dict set quelt::sizes quelt_ccpair {width 150 length 0.13 fingers 40}
dict set quelt::sizes quelt_ccpair_small {width 10 length 0.13 fingers 8}

# Guard ring alone: its inner box and width
dict set quelt::sizes quelt_ring {box {0 0 10 10} width 0.7}
