# Model eye against the lane at ss

In the clean-clone CI run of commit 6558476 the lane bench (schematic, estimated wire loads) put the model's long-channel eye 4.32 % above the transistor lane at tt, 12.04 % above it at ss and 4.47 % above it at ff. We laid the model's far-end pulses, from the block runs of that same bench, on the bits that the lane sent and compared them with the lane's far-end waveform. Nearly all of the ss figure comes from the two eyes covering different bits. The DAC table's tail voltage plays no part.

## The bits behind each eye

The lane's data run starts from the register's all-zeros state, so the far end sits at the all-zeros level for about 45 UI before the first one arrives. The lane's eye over its 132 compared bits is set by that one, bit 6, at every corner. At tt and ff a lone pulse that is not among the sent bits reaches the far end 8 UI before bit 6, and the model leaves it out. The model's figure is its eye over the periodic 127-bit PRBS-7 sequence, whose longest run of zeros is 6, so it never sees a lone one after a long run. Over bits 40 to 131 the lane opens far wider.

| lane bench, CI run | tt | ss | ff |
|---|---|---|---|
| lane eye, bits 0 to 131 | 160.99 mV | 127.74 mV | 176.32 mV |
| bit 6 at the lane's sampling point | 63.1 mV | 43.6 mV | 69.8 mV |
| lane eye, bits 40 to 131 | 204.2 mV | 172.5 mV | 224.2 mV |

`model eye` now takes the lane's own sequence (`--sequence`, with `--count` for the compared bits) and gives the model's eye over that data run, with zeros before the first bit. Laid on the lane's bits and aligned to the lane's far-end waveform by least squares (a comparison made by hand, not by a bench), the model's waveform matches the lane's within 3.8 mV rms at ss after one gain of 1.09.

| long channel, pre 0, main 44, post 63 | tt | ss | ff |
|---|---|---|---|
| model eye, periodic PRBS-7 (figure compared today) | 167.94 mV, 4.32 % high | 143.12 mV, 12.04 % high | 184.20 mV, 4.47 % high |
| model eye over the lane's data run | 152.06 mV, 5.55 % low | 125.43 mV, 1.81 % low | 166.55 mV, 5.54 % low |

These are model figures on the CI run's CHAR files, set against that run's saved lane eyes. No lane was run for this note.

The long zero run costs the model's eye 15.9 mV at tt, 17.7 mV at ss and 17.6 mV at ff. That is about the same in millivolts, but it is 12.4 % of the ss eye against 9.5 % at tt and ff. The model also reads the lane's swing about 9 % low at every corner (below), which offsets part of the window at tt and ff. At ss it offsets less, because there the lane's bit 6 reads 9 % below the model's on the same bits, against 1 % at tt and ff. Measured from the all-zeros level, the lane's bit 6 rises 6.5 % higher than the model's at ss and 10 % higher at tt and ff, while the lane's all-zeros level lies 10.7 % deeper at ss and 14 % deeper at tt and ff. That leaves 12 % at ss against about 4 % at tt and ff.

## DAC tail voltage

The DAC table is swept with the three tails held at 0.6 V. In the characterisation's pulse deck at ss, run by hand at the trained codes (trim 56, pre 0, main 44, post 63) with the tails written out, the main tail sat at 0.478 to 0.513 V, the post tail at 0.438 V and the unused pre tail at 0.737 V. The lane's power-up state at ss has the same 0.513 and 0.438 V.

We swept the DAC deck at ss with the tails at 0.45, 0.5 and 0.7 V. Against the 0.6 V table the currents scale by 0.955, 0.971 and 1.026, alike for every code from 8 up within 0.5 %. Below code 8 the 50 kohm bleed, which follows the tail voltage linearly, widens the spread to 7.5 % at code 1. The model divides each measured pulse by the table's current at its code and multiplies it by the table's current at the codes it runs, so a common scale cancels. Rebuilt with each of the three tables, the CHAR file gives 143.12 mV periodic and 125.43 mV over the lane's data run at ss, unchanged to 0.01 mV, and training picks the same preset. The tails are therefore left at 0.6 V.

## Swing

The lane's far end is larger than the model's at every corner. The all-zeros level before bit 6 reads -212.2, -200.9 and -229.6 mV on the lane at tt, ss and ff, against -186.4, -181.5 and -200.6 mV in the model. The model takes that level as minus half the sum of its pulses, which holds when a one and a zero are mirror images. In the block runs they are not. In the ss pulse deck at the trained codes, the 1010 run on the main tap alone leaves each one 1.6 ps short of a UI at the AMUX output, 1.4 ps short at the predriver output and 4.4 ps short at the pads, and each zero as much longer. In the CI run's pulse runs at ss at the default preset and at main alone, the all-zeros level is 9 % and 13 % larger than half the sum of the pulses. The pulse deck's own all-zeros level, -197.0 mV into 50 ohm at the trained codes, gives -191.2 mV at the far end through the long channel's DC transfer (0.971), so the block runs account for about half of the lane's excess over the model. The rest lies between the block chain and the lane and was not run down here.

## Open

- The lane bench still passes the periodic eye to `measure trained`. It needs a `model eye --sequence` run on the long channel's sent bits, with `--count` from the lane's own bit count, and that figure passed as `--long-model-sequence`. The comparison fails if the two counts differ.
- A model that sums rising and falling edges in place of symmetric pulses would carry the narrower ones and the lane's level. It needs step runs of each tap in the characterisation.
