# Retiming capture, attempt 2: a wider master p pass gate

Today's flip-flop with its master p pass gate widened from 0.74 um to 2.5 um narrowed the
aperture by 23.8, 45.3 and 18.2 ps at tt, ss and ff (runs `k_tt`, `k_ss`, `k_ff`, schematic).
In `signoff sim` of phase_cmos on commit 06071fa with that one line changed (schematic), the
retiming scan gave 53.9 ps early at ss with the bench's 50 ps steps, equal to today's cell, and
between 90 and 100 ps in a 10 ps scan that was stopped after its early side. At ff with 10 ps
steps it gave 41.2 ps late, against 41.4 ps for today's cell. The falling bit is lost 7 to 8 ps
after the edge at ff with either cell, so the late side is set by the next selector bit's arrival
and no flip-flop can open it. The cell stayed as it is. The design note on the retiming capture,
section Attempts, gives the tables.
