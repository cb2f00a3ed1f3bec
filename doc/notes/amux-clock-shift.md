# Clock level shift and tail drain

The clock followers first dropped about 0.33 V across a 1.45 kohm shift resistor. The clock pair was then well clear of forward base-collector bias, but the tail drain averaged only 0.39 V at tt and ss, and the tail carried 2.39 mA instead of 2.5 mA because its drain sat far below that of the bias diode. We shortened the resistor to 1.1 kohm (0.24 V). The tail drain now averages 0.48 V at tt and 0.46 V at ss, the tail carries 2.47 mA at tt, and the clock pair still sits 0.09 to 0.13 V reverse biased with its data pair fully switched.
