* Lumped stand-in for bench checks only, never the project's short channel.

.subckt channel_short inp inn outp outn
rp0 inp p0a 0.5
lp0 p0a p1 0.25n
cp0 p1 0 0.1p
rp1 p1 p1a 0.5
lp1 p1a p2 0.25n
cp1 p2 0 0.1p
rp2 p2 p2a 0.5
lp2 p2a p3 0.25n
cp2 p3 0 0.1p
rp3 p3 p3a 0.5
lp3 p3a p4 0.25n
cp3 p4 0 0.1p
rp4 p4 p4a 0.5
lp4 p4a p5 0.25n
cp4 p5 0 0.1p
rp5 p5 p5a 0.5
lp5 p5a p6 0.25n
cp5 p6 0 0.1p
rp6 p6 p6a 0.5
lp6 p6a p7 0.25n
cp6 p7 0 0.1p
rp7 p7 p7a 0.5
lp7 p7a p8 0.25n
cp7 p8 0 0.1p
rp8 p8 p8a 0.5
lp8 p8a p9 0.25n
cp8 p9 0 0.1p
rp9 p9 p9a 0.5
lp9 p9a outp 0.25n
cp9 outp 0 0.1p
rn0 inn n0a 0.5
ln0 n0a n1 0.25n
cn0 n1 0 0.1p
rn1 n1 n1a 0.5
ln1 n1a n2 0.25n
cn1 n2 0 0.1p
rn2 n2 n2a 0.5
ln2 n2a n3 0.25n
cn2 n3 0 0.1p
rn3 n3 n3a 0.5
ln3 n3a n4 0.25n
cn3 n4 0 0.1p
rn4 n4 n4a 0.5
ln4 n4a n5 0.25n
cn4 n5 0 0.1p
rn5 n5 n5a 0.5
ln5 n5a n6 0.25n
cn5 n6 0 0.1p
rn6 n6 n6a 0.5
ln6 n6a n7 0.25n
cn6 n7 0 0.1p
rn7 n7 n7a 0.5
ln7 n7a n8 0.25n
cn7 n8 0 0.1p
rn8 n8 n8a 0.5
ln8 n8a n9 0.25n
cn8 n9 0 0.1p
rn9 n9 n9a 0.5
ln9 n9a outn 0.25n
cn9 outn 0 0.1p
.ends channel_short
