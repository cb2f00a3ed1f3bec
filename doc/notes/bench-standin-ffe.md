# Stand-in closed the long channel

The first stand-in sent a plain NRZ stream of 20 mA and gave 7 errors and a -41 mV eye on the long channel (14 dB at 8 GHz), with a clean short channel. The bench was right and the stand-in was too simple for that loss.

The stand-in now forms main, pre and post streams and reads its tap currents from the code pins (LSB of 20/63, 4/63 and 6/63 mA), with pre and post subtracting as in the driver. At the fixed preset the taps carry 13.97, 2.03 and 4.00 mA.
