# Band map

# Divider bank code for each VCO band: the reset value of the logic's map() table.
DIVIDER_BAND = [0] * 16
