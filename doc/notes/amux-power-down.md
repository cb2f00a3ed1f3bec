# Tail drain of a powered-down AMUX

The first cut held the tail drain with a 50 kohm bleed alone. With pd high at ff the tail drain rose to 1.24 V, and with vcc up and nbias at zero to 1.27 V, only 50 to 80 mV under the 1.32 V limit. The clock bases sat at 2.03 V because the followers carried nothing but the clock pair's base current, so their Vbe was small.

We added a 20 kohm bleed from each cascode emitter to vss. The cascode base stays at vcc / 2 without bias or vdd, so each follower keeps about 25 uA when its sink is off, and the clock bases drop to 1.81 V. The tail drain and the sink drains now stay at or below 1.04 V, both in power down and with the bias down, at every corner. The bleeds cost about 40 uA in operation.
