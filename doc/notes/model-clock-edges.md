# Reading the logic at the right clock edge

Two slips of the first model harness came from reading the Verilated logic at the wrong edge.

- The trained codes were read at the edge that raised training_done. The sequencer puts the mission codes on its outputs one clock later, so the model read the last trial's codes (pre 63, main 32, post 63) while the logic had chosen preset 7. The check run then ran at other codes than the eye printed beside it, and the error-rate estimate used a third set. The model now runs four word clocks past training_done before it reads the registers and the codes.
- The far end's report was read before the edge that carries it into the logic, and the loop stopped at training_done on that same edge. The last trial's counts were missing from the trace. Reports are now read after each edge, where the logic has just taken them.
