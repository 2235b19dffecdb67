# Sizes with a broken brace
dict set quelt::sizes quelt_ccpair {width 150 length 0.13 fingers 40
