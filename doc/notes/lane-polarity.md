# Driver polarity

The driver crosses its pre and post pairs so that their currents subtract, and a base that rises
pulls its own collector down. With the predriver outputs wired p to p, a one on the main tap would
have put padp low. The lane feeds all three pairs n to p instead, so a one puts padp high and the
pre and post taps still subtract. The `lane_fixed` bench slices with fixed polarity, so a wrong
sign would show as errors, not as an inverted pass.
