# Model eye against the trained lane

The lane bench compares the model's long-channel eye with the transistor lane's at the trained
preset (pre 0, main 44, post 63). In the trained lane runs on the schematic the model read 14.41 %
high at tt, 10.81 % at ff and 28.9 % at ss (163.8 mV against 127.1 mV from the long channel's
waveforms), over the 20 % that `model_agreement` allows. We compared the model with the lane's
far-end waveform bit by bit, at the lane's own sampling instant and with the model's pulses laid
on the same bits, and found three causes. The first lies in how the two eyes are taken, the other
two in the block runs behind the model.

## Start of the data run

Before the first compared bit the lane's far end sits at the all-zeros level for about 40 UI,
after a short pulse as the data run starts. Its eye over the 134 compared bits is set by bit 6, the
first one after that run, which reads 43.1 mV at ss. The model's eye is taken over the periodic
PRBS-7 sequence, whose longest run of zeros is 6. With zeros laid before the lane's bits, the model
on the block runs that those lane runs made gives 145.9 mV at ss, 165.4 mV at tt and 171.8 mV at ff
over the same bits, against 127.1, 160.9 and 176.7 mV on transistors. Over bits 40 to 133 alone the
lane opens to 172.2 mV at ss. So nearly all of the disagreement at tt and ff, and about half of it
at ss, is the lane bench's window. The bench is not changed here.

## Latches in front of the AMUXes

The block runs drove the AMUX inputs from CML sources with 15 ps edges behind 50 ohm, and ck8
straight onto the AMUX pins. In the lane each AMUX input comes from a latch on the 8 GHz clock
buffer, so its edges are the latch's clock-to-output edges at the corner. The pulse deck now has
the lane's front: the clock buffer (30 units, 60 fF a side), a latch at each AMUX input on the
lane's phase for it, the odd master as a clock load, load latches for the next latch of each
stream (on a second buffer, so that the first drives exactly the lane's seven latches and three
AMUXes) and 10 fF on every latch output. Each latch has its own source, changed in the middle of
its hold phase, so every tap and slot still carries its own pulse.

At ss the even main pulse became 2 ps narrower at half height and lost 3 % of its area, and the
UI widths moved from 61.4 and 63.6 ps to 60.9 and 64.0 ps. Over the steady bits 40 to 133 the model
went from 7.3 % high to 1.0 % high, and its PRBS-7 eye from 163.8 to 153.7 mV. The latch swing is
not what changed, since the latch bench reads 274.8 mV at ss.

With the latches and the two buffers in the deck, the operating point failed at tt and ss in gmin
stepping through the bias cell. Each pulse deck now follows a power-up with the sources held, and
holds every node at the state reached there while it finds its operating point. The power-up
starts from the operating point at zero supplies with iref ramped up with vdd. With uic its first
time point failed at ss, and with iref up at time zero the operating point failed at tt, so uic is
only the second try.

## Pulses at one set of codes

The pulses were measured at pre 21, main 46 and post 42 and scaled by the DAC current to every
code. We ran the same deck at the trained codes. At ss the model eye fell from 153.7 to 142.3 mV,
and a fit of the lane's samples with one gain on the model went from 6.9 to 3.9 mV rms. The post
pair at code 63 (6 mA) gives less de-emphasis per mA than at code 42, so the first post-cursor
rose from 15.6 to 25.8 mV, and a pre pair at code 0 still passes its predriver's edges to the pads.

`benches/characterise.sh` now runs the pulse deck at three code sets, the default preset 6 (21, 46,
42), preset 15 (63, 32, 63) and preset 0 (0, 63, 0). Every tap is then measured at its top code and
at two others, with about 20 mA in all in each run. The CHAR file holds them as [pulse],
[pulse_1] and [pulse_2], with their codes in [pulse_codes]. The model interpolates each tap's
absolute pulse (per mA times current) linearly in that tap's own current between the two nearest
sets, and a file with [pulse] alone behaves as before.

## Results

Model bench (`signoff sim` of the model bench, schematic) against the trained lane runs (schematic).
Training chose preset 3 on the long channel and short mode on the short one at every corner, as
it did for the lane runs.

| figure | tt | ss | ff |
|---|---|---|---|
| long channel, transistors | 160.9 mV | 127.1 mV | 176.7 mV |
| long channel, model before | 184.1 mV (14.41 %) | 163.8 mV (28.9 %) | 195.8 mV (10.81 %) |
| long channel, model now | 167.9 mV (4.38 %) | 143.1 mV (12.60 %) | 184.2 mV (4.24 %) |
| short channel, transistors | 319.6 mV | no run | 329.2 mV |
| short channel, model before | 307.6 mV (3.76 %) | 284.1 mV | 327.3 mV (0.57 %) |
| short channel, model now | 319.3 mV (0.08 %) | 302.6 mV | 334.1 mV (1.48 %) |
| block runs, CPU time | 544 s | 704 s | 586 s |

The model bench's own rows hold at every corner: no errors in at least 1,048,697 bits a channel,
19,093 word clocks of training, and log10 error-rate estimates of -582.6, -544.5 and -653.1. In the
lane runs the block runs had taken 100, 193 and 96 CPU seconds.

With the lane's start-up zeros laid before its bits, the model now reads 5.4 % low at tt, 1.3 %
low at ss and 5.7 % low at ff on the long channel, and 3.8 % and 1.7 % low on the short channel at
tt and ff. The rest of the figure the bench prints is its window.

## Open

- The lane's far end is about 8 % larger than the model's at every corner and on both channels
  (one-gain fits of 1.08 on the long channel and 1.06 to 1.07 on the short one), while the
  pattern is matched within 3.9 mV rms. The block chain of the pulse deck with the long channel
  and far end attached in place of the 50 ohm loads agrees with the model's prediction from its
  own 50 ohm pulses within 2.3 % (tt), so the output impedance and channel tables are not the
  cause. What the lane has beyond the block deck (its serialiser feeding the latches, its
  stimulus) is not run here.
- The lane bench takes its eye from the start of the data run. An eye over bits after the channel
  has forgotten the start (about 40 UI), with a longer run so that 127 bits remain, would compare
  the same sequence that the model sees.
