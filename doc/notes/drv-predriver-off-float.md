# Powered-down predriver lifts the DAC tail

With the pre and post predrivers powered down, their followers carry almost no current. The outputs float to about 2.0 V at ff, and the driver pairs below pull their tails up against the 50 kohm tail bleed. Without a predriver bleed the off DAC tails sat at 1.25 V at ff in short mode, 0.07 V under the 1.32 V limit and resting on junction leakage.

We added a 40 kohm rppd bleed on each predriver output. The follower then runs at about 40 uA, and the tails settle at 1.07 V at ff in short mode and 1.09 V at power-up.
