# Band map

# Divider bank code for each VCO band: the reset value of the logic's map() table,
# from the ILFD bench at typical. A higher VCO band is faster; a higher divider code is slower.
DIVIDER_BAND = [3, 3, 3, 3, 3, 3, 2, 2, 2, 2, 1, 1, 1, 0, 0, 0]
