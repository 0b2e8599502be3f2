# mon_ta: pass gates slowed by their own control lines

## Seen
With zero and chop steering the edges through pass gates, the path from in2 to the first stage was 5 ps slower than the path from in1, and in zero mode the two chop states differed by 1.8 ps at the input.

## Cause
The pass gates on the in2 side took their gates from zero and chop, which came from the logic through 1 kOhm, while the in1 pass gate was tied to the rails. Each edge kicked its gate lines through the overlap capacitance, and the kicked lines weakened the gates that were passing it.

## Fix
First the control lines were buffered locally. The pass gates were then replaced by the dynamic selection gates (see the note on the selection branches), which put the edges on no line from the logic.
