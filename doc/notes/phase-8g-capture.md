# 8 GHz capture on opposite phases

The first lane captured the even stream in a latch transparent on the high phase of ck8 and the
odd stream in one transparent on the low phase, so the two captures of a bit pair were 62.5 ps
apart. The 4 GHz outputs change about 12 ps after each rising ck8 edge (the table put ck4 and ck8
edges together), and the odd latch closed on that very edge.

The latch phase bench measured the window on the landed design: early 41.4, 32.6 and 41.5 ps and
late 11.3, 11.0 and 11.5 ps at tt, ss and ff. Every corner misses the 25 ps needed on the late
side, and the first lane's 26 errors with ck8 18 ps early were on the same narrow window.

The odd stream now has its own master latch on the even stream's phase, and its former first latch
is the slave that makes the half-UI offset. Both streams are captured on the falling edge of ck8,
and ck8 moved from 2035 to 2050 ps to put that edge in the middle of the window over corners. The
extra latch costs about 0.19 pJ/bit.
