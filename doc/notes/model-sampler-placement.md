# Sampler placement on an asymmetric eye

The first far end put its centre sampler at the highest eye over the 127-bit PRBS-7 sequence, and its other two samplers 0.225 UI either side. With the synthetic characterisation in `tests/cases/model-synthetic.char` on the short channel, preset 12 (pre 63, main 50, post 0) had its highest eye, 372 mV, at 443.7 ps, and the eye closed about 9 ps later. The late sampler, 14 ps later, read a closed eye and counted 120,037 errors in 131,072 bits, so the preset scored 0.

The centre sampler now goes where the smallest of the three samplers' eyes is largest. The same preset then counts no errors at any threshold and phase. The model eye that the model prints is still the highest eye, with its width, because that is what the lane bench measures on the transistors.
