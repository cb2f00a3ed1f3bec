# CML swing over corners

The loads were first sized for 100 uA a unit tail. The swing came out near 300 mV, and the track pair base-collector junction reached 0.32 V forward. The unit tail runs at 0.8 V drain in the latch, while the bias diode that sets nbias sits at 0.52 V, and channel-length modulation of the 0.5 um device adds about 8 % of current at that drain voltage.

Two changes brought it back:

- A series rppd between the tail node and the lv drain drops about 0.29 V, so the drain is near the bias diode voltage at every corner and the unit carries close to 100 uA.
- The loads are long (4 um) rppd strips. The contact resistance of rppd does not follow the sheet corners, and on a 1 um strip it is a fifth of the value, which upsets the 1/R tracking by about 2 % at ss and ff.

With the bench stand-in the swing still moves by about -5 % at ss and +6 % at ff. The stand-in follows 1/R only to about 2 %, and its diode voltage falls at ff while the tail drain rises. With the `bias` cell in its place the latch swing stays within -1 % and +3 % of its tt value.

The series rppd alone held only at the sign-off corners. At 0 C and low vcc it left the latch drains 0.22 V under `nbias`, and at the fast crossings above it, so the latch swing ran from 254.4 to 292 mV over the crossings. The latch and mux2 now hold their unit drains with a cascode (see the note on cascoded tails in the latch and mux2).
