# DAC drains above 0.7 V at ff

With the driver bases one Vbe below the AMUX outputs, the pre DAC drain reached 0.72 V at ff and 0.75 V at tt. The tap followers (1 mA) and pairs (1 mA an emitter at the preset) run at a lower density than main, so their Vbe drops are smaller.

We put an rppd in series with each follower output, sized by `units` so that it drops 0.18 V at 20 units and 0.07 V at 50. A uniform 0.18 V also worked for the drains, but it pushed the main tail down to 0.47 V, where the DAC lost 3 % to channel-length modulation, and return loss fell by about 0.2 dB at tt. The highest drain is now 0.68 V at ff.
