# Retiming capture, attempt 3: a capture clock that follows the select path

From the select path and flip-flop runs at tt, ss and ff (schematic), we worked out a capture
clock that follows the ring and selector delay. A full replica puts the edge in the middle of the
selector bit at every corner, but it moves the flip-flops' output about 150 ps later at ss and
170 ps earlier at ff, where the 2 GHz boundary has less than 50 ps to spare on its early side at ss
and about 57 ps on its late side at ff. A partial chain from the falling ck2c edge can only delay
the capture, while ff needs it 50 to 60 ps earlier, and one from the next rising edge would need
at most 1.6 times its ff delay at ss where the select path takes 2.0 times. Only a select path
that moves less over corners can open both rows, and it is not built. The design note on the
retiming capture, sections Why the clock cannot fix it and What would hold, gives the analysis.
