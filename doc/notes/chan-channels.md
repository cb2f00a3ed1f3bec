# Channels and far end

The two channels are coupled differential lines between bare 50 ohm ports, modelled as lumped ladders. Each line carries a series L per section and a shunt C to ground, the two lines are coupled by a mutual inductance (K) and a capacitance between them, and every few sections a loss lump adds the skin-effect and dielectric branches. Both netlists and the far end are written by `channels/make_channels.py` from the table in `channels/channels.toml`, so they are never edited by hand.

| subckt | file | ports |
|---|---|---|
| `channel_short` | `channels/short.sp` | inp inn outp outn |
| `channel_long` | `channels/long.sp` | inp inn outp outn |
| `farend` | `channels/farend.sp` | inp inn |

The reference node is 0 in all three. No kit models are needed, and the files can be included in any deck.

## Line model

The odd-mode impedance is 50 ohm (100 ohm differential). The even-mode impedance is 57 ohm on the host trace and 58 ohm on the stripline, which sets the coupling. Self and mutual L and C per mm follow from the two mode impedances and the delay per mm.

- Skin effect is a series chain per line of Rdc and three parallel R-L branches with corners at 0.5, 3 and 20 GHz. Their resistors are fitted by least squares so that the real part follows Rskin times sqrt(f / 1 GHz) from 0.5 to 30 GHz.
- Dielectric loss is three series R-C branches per line to ground with corners at 0.8, 5 and 30 GHz, fitted to 2 pi f C tan(delta).
- The branches add some L and C of their own. The generator takes their value at 8 GHz out of the main L and C, so both mode impedances are exact at 8 GHz.
- The dielectric branches are sized for the odd-mode capacitance and placed to ground only. The common-mode dielectric loss therefore comes out about 15 % high, which we accept because it saves one node per branch.

The generator solves each length so that SDD21 of its own ladder, computed in the odd mode from ABCD matrices, meets the target at 8 GHz.

| | short | long |
|---|---|---|
| description | coupled host trace | coupled stripline with connector |
| SDD21 loss at 8 GHz | 4.0 dB | 14.0 dB |
| delay per mm | 6.1 ps | 6.6 ps |
| Rdc per line | 0.015 ohm/mm | 0.020 ohm/mm |
| Rskin at 1 GHz per line | 0.15 ohm/mm | 0.20 ohm/mm |
| tan(delta) | 0.025 | 0.030 |
| solved length | 57.18 mm | 151.71 mm |
| line delay | 0.35 ns | 1.00 ns |
| section delay | 2.5 ps | 4.0 ps |
| sections, loss lumps | 140, 24 | 251, 63 |

Both lines are narrow and lossy on purpose, so that the loss target is met in a short length and the ladder stays small. The connector on the long channel is an L-C-L section of 16 ps with 58 ohm odd and 68 ohm even impedance, placed at 40 % of the length from the driver end.

## Section count

The sections are shorter than 1/(10 x 16 GHz) = 6.25 ps, and we justify the count by comparing each ladder with the continuous line that has the same branches per mm.

- Loss differs by at most 0.03 dB (short) and 0.35 dB (long) from 1 to 16 GHz.
- The pulse through the ladder stays within 1.7 % of the continuous line at its peak and within 0.7 % RMS (case `pulse_line_*` below).
- At 5 ps the short channel failed this comparison on its steep edges (peak 3.9 % low), so it uses 2.5 ps.

The branch fit itself departs from exact sqrt(f) and constant tan(delta) by at most 0.09 dB (short) and 0.32 dB (long) from 1 to 16 GHz.

## Far end

Each side is terminated in 50 ohm to a centre node, and the centre node is decoupled to ground by 4 nF. There is no DC path from the centre node to ground, so the driver current flows only in its own loads and the line common mode is set by the driver (design review, R1). Each side also carries 200 fF of pad capacitance to ground. With 50 ohm loads to 2.5 V and 20 mA pulled from one side, the centre node sits at 2.000 V on both channels.

## Checks

`tests/channels/check_channels.py` runs ngspice (one thread, one run at a time) in `build/tests/channels/` unless `--workdir` is given, prints one `PASS` or `FAIL` line per case and exits non-zero if any case fails. The whole script takes about 13 s.

| case | what is checked | limit | short | long |
|---|---|---|---|---|
| `netlists_current` | committed netlists equal the generator output | exact | pass | pass |
| `sdd21_*` | SDD21 loss at 8 GHz, ngspice AC | target +- 0.3 dB | 4.000 dB | 14.000 dB |
| `ac_model_*` | ngspice AC against the generator ABCD, to 40 GHz | 1e-3 of peak gain | 3.2e-5 | 5.4e-6 |
| `pulse_fft_*` | transient pulse against the inverse FFT of the ngspice AC sweep | peak 3 %, peak time 2 ps, RMS 2 %, worst 4 % | -0.12 %, 0.08 % RMS | -0.01 %, 0.02 % RMS |
| `pulse_line_*` | ladder pulse against the continuous line, both tapered from 20 to 40 GHz | peak 3 %, peak time 3 ps, RMS 2 %, worst 4 % | -1.63 %, 0.43 % RMS | -0.16 %, 0.61 % RMS |
| `farend_floats_*` | centre node with 20 mA through the channel | 2.000 V +- 5 mV | 2.0000 V | 2.0000 V |
| `farend_no_dc_path` | no R, L or V path from the centre node to ground | none | pass | |

The pulse benches drive a one-UI pulse (62.5 ps at the 50 % points, 15 ps linear ramps, 1 V differential) through 50 ohm per side into 50 ohm per side, with 0.5 ps maximum steps. The AC sweep runs from 0 to 100 GHz in 25 MHz steps, and the pulse spectrum is applied analytically before the inverse FFT. The RMS error is taken from 0.2 ns before the reference peak to 1 ns after it. Peak pulse heights are 395 mV (short) and 201 mV (long).

The comparison is also run on inputs that must fail: the transient scaled by 2, the transient inverted, a missing AC file, a missing transient file, a garbled AC file (`tests/cases/chan-garbled-ac.txt`) and a truncated transient file (`tests/cases/chan-truncated-pulse.txt`). All six are rejected.

The even-mode impedance is set by construction and has not been simulated.

## Cost

A 30 ns transient with 0.5 ps maximum steps, the channel alone between 50 ohm ports, takes 17 s for the short channel and 39 s for the long one on this machine. A deck that includes a channel should save only the nodes it needs. Saving every node of an earlier, larger ladder grew past 6 GB of memory.

## Regeneration

Run `channels/make_channels.py` after any change to `channels/channels.toml`, then `channels/plot_loss.py` for `doc/plots/channel_loss.png` and the check script. The plot needs matplotlib.
