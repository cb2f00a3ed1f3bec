# Ladder runtime

The first ladders put Rdc, three skin branches and three dielectric branches in every section of 2.5 ps. The long channel then had 698 sections, about 17,000 unknowns, and a 10 ns transient with 0.5 ps steps took 3.6 minutes. Its first run also saved every node and grew to 6 GB before we stopped it.

We made the lines lossier per mm, so that each target is met in a shorter length, and moved the loss branches into lumps placed every few LC sections. The long channel now has 251 sections and 63 lumps, and a 30 ns transient takes 39 s. Benches save only their port nodes.
