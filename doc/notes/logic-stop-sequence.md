# Disable stuck in the stop state, and a ratio change ahead of the gate

Two stop sequences failed in the first full run of the logic bench. After a disable while locked, DCO_EN never fell and the state stayed at stop. The disable branch of the sequencer took priority over the state case, and the expiry of the stop timer was only handled in that case. After a ratio change while locked, DIV_N changed on the same edge on which GATE_EN fell, because DIV_N took the new ratio as soon as the stop state was entered.

The disable branch now leaves the stop state itself when the timer expires. DIV_N, BAND and the open-loop FINE are held through the stop state, so every code change and the fall of DCO_EN come 3 cycles after GATE_EN falls.
