* Lumped stand-in for bench checks only, never the project's long channel.

.subckt channel_long inp inn outp outn
rp0 inp p0a 1
lp0 p0a p1 0.5n
cp0 p1 0 0.2p
rp1 p1 p1a 1
lp1 p1a p2 0.5n
cp1 p2 0 0.2p
rp2 p2 p2a 1
lp2 p2a p3 0.5n
cp2 p3 0 0.2p
rp3 p3 p3a 1
lp3 p3a p4 0.5n
cp3 p4 0 0.2p
rp4 p4 p4a 1
lp4 p4a p5 0.5n
cp4 p5 0 0.2p
rp5 p5 p5a 1
lp5 p5a p6 0.5n
cp5 p6 0 0.2p
rp6 p6 p6a 1
lp6 p6a p7 0.5n
cp6 p7 0 0.2p
rp7 p7 p7a 1
lp7 p7a p8 0.5n
cp7 p8 0 0.2p
rp8 p8 p8a 1
lp8 p8a p9 0.5n
cp8 p9 0 0.2p
rp9 p9 p9a 1
lp9 p9a p10 0.5n
cp9 p10 0 0.2p
rp10 p10 p10a 1
lp10 p10a p11 0.5n
cp10 p11 0 0.2p
rp11 p11 p11a 1
lp11 p11a p12 0.5n
cp11 p12 0 0.2p
rp12 p12 p12a 1
lp12 p12a p13 0.5n
cp12 p13 0 0.2p
rp13 p13 p13a 1
lp13 p13a p14 0.5n
cp13 p14 0 0.2p
rp14 p14 p14a 1
lp14 p14a p15 0.5n
cp14 p15 0 0.2p
rp15 p15 p15a 1
lp15 p15a p16 0.5n
cp15 p16 0 0.2p
rp16 p16 p16a 1
lp16 p16a p17 0.5n
cp16 p17 0 0.2p
rp17 p17 p17a 1
lp17 p17a p18 0.5n
cp17 p18 0 0.2p
rp18 p18 p18a 1
lp18 p18a p19 0.5n
cp18 p19 0 0.2p
rp19 p19 p19a 1
lp19 p19a outp 0.5n
cp19 outp 0 0.2p
rn0 inn n0a 1
ln0 n0a n1 0.5n
cn0 n1 0 0.2p
rn1 n1 n1a 1
ln1 n1a n2 0.5n
cn1 n2 0 0.2p
rn2 n2 n2a 1
ln2 n2a n3 0.5n
cn2 n3 0 0.2p
rn3 n3 n3a 1
ln3 n3a n4 0.5n
cn3 n4 0 0.2p
rn4 n4 n4a 1
ln4 n4a n5 0.5n
cn4 n5 0 0.2p
rn5 n5 n5a 1
ln5 n5a n6 0.5n
cn5 n6 0 0.2p
rn6 n6 n6a 1
ln6 n6a n7 0.5n
cn6 n7 0 0.2p
rn7 n7 n7a 1
ln7 n7a n8 0.5n
cn7 n8 0 0.2p
rn8 n8 n8a 1
ln8 n8a n9 0.5n
cn8 n9 0 0.2p
rn9 n9 n9a 1
ln9 n9a n10 0.5n
cn9 n10 0 0.2p
rn10 n10 n10a 1
ln10 n10a n11 0.5n
cn10 n11 0 0.2p
rn11 n11 n11a 1
ln11 n11a n12 0.5n
cn11 n12 0 0.2p
rn12 n12 n12a 1
ln12 n12a n13 0.5n
cn12 n13 0 0.2p
rn13 n13 n13a 1
ln13 n13a n14 0.5n
cn13 n14 0 0.2p
rn14 n14 n14a 1
ln14 n14a n15 0.5n
cn14 n15 0 0.2p
rn15 n15 n15a 1
ln15 n15a n16 0.5n
cn15 n16 0 0.2p
rn16 n16 n16a 1
ln16 n16a n17 0.5n
cn16 n17 0 0.2p
rn17 n17 n17a 1
ln17 n17a n18 0.5n
cn17 n18 0 0.2p
rn18 n18 n18a 1
ln18 n18a n19 0.5n
cn18 n19 0 0.2p
rn19 n19 n19a 1
ln19 n19a outn 0.5n
cn19 outn 0 0.2p
.ends channel_long
