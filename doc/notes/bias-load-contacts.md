# Swing drift on short loads

The first reference used one long rppd for R2 (w=1u l=172u) and one for R1, with almost no contact resistance in either. Against a 4 um load the swing drift was -0.9 % at ss and +1.5 % at ff. The latch loads are only 1.22 um long, though, and 18 % of their resistance is contact resistance, which neither follows the sheet corner nor has the body's temperature coefficient. With those loads the drift grew to -2.9 % at ss and +3.2 % at ff.

We rebuilt R1 and R2 from identical 2.23 um segments (w=0.5u), which carry about 11 % of contact resistance like a middle-length load. The drift is now within 1.6 % at ss and ff for loads from 1.22 um to 5.2 um long, and the bench prints the drift for the shortest and longest loads of the lane as well as for a 2 um reference.
