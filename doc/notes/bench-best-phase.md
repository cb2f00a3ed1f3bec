# Best phase on a closed eye

Choosing the best phase by the largest eye height failed on a closed eye. Once a single bit is wrong, the lowest one and the highest zero sit at the two signal levels, so the height is the same negative number at almost every phase. A phase inside a crossing came out a few millivolts higher and was chosen, which reported 82 errors where 6 were planted.

The best phase is now the one with the fewest errors, and the highest eye among those. On an open eye both rules agree.
