Comparator offset from kickback
===============================

When the tail falls, the input pair draws channel charge from both inputs, and INP (the OTA
output) has the higher source impedance. This gave +2.6 mV to over +10 mV of offset for INP
sources of 1 to 5 kohm. Gate-capacitor dummies on INP and INN at 3.5/8 of the pair, driven by
the twice-inverted clock, return the charge and leave less than 0.8 mV at every corner.
