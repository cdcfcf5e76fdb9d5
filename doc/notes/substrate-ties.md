# Substrate ties in the tank-core cells

The kit's latch-up rule LU.b asks that every part of an n+ diffusion outside an n-well lies within 20 um of a p+ substrate tie. Each of the five drawn cells meets it on its own, without help from the cells beside it:

- Each core has two tap strips across its whole width: one under the pair and one between the two halves of the tail.
- In each bank, every switch stack has a tie at both ends. A narrow one (0.5 um by 0.6 um) sits on the axis between the switch's jog and its pull-downs, clear of the pull-downs' drain lines. The top group's switch has one above it. Below that group, the tap under the pull-downs of the group above is the upper tie. The longest stack, bit 2 of bank_hb, is 33 um long, so its middle is about 17 um from either tie.
- The varactor's row of fingers is 78 um long. Besides the tap at the start of the row, a strip runs along each side 2 um beyond the gate bar's first metal, joined to that tap. In Magic's capacitance extraction (the merged netlists that `make merged` writes, compared with those of the drawing without these ties) the strips add about 0.6 fF to each gate, and the bank ties about 0.2 fF to each switch node.

The kit's KLayout deck, which signoff's drc check runs, flags an n+ shape only if no part of it reaches the grown tie region. A long stack with one end near a tie passes that check even when its far end is over 20 um away, so a clean drc result does not show that this rule is met. A one-off KLayout script, not kept in the project, measured the largest distance from any part of such a diffusion to a tie: 17.05 um in bank_hb, 12.97 um in bank_lb, 12.96 um in each core and 4.91 um in the varactor. The project runs no check of its own for this.
