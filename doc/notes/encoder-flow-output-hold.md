# Encoder flow: hold at the code outputs after the tree

The flow passed with 0.305 ns of hold slack on code[11], but that figure came
from the constraints rather than from the layout.

## Cause

The output delay of code was 0 ns against the ideal edge of phi2. The launch
register's clock came through the tree, about 0.17 ns at the fast corner, and
the capture did not, so the tree's latency counted as hold margin, and the
budget had no hold time or clock skew for the receiver. The stock flow also
repairs straight after building the tree with the constraints that it read
before, so its port budgets still counted from the ideal edge.

With the port budgets counted from the mean clock arrival, and the code
outputs held to a receiver with 0.3 ns of hold and 0.5 ns of clock skew (an
output delay of −0.8 ns), the repair after the tree found 24 endpoints below
the 0.1 ns hold margin. The worst was code[11] at −0.66 ns, and registers of
the delay line were below the margin too.

## Fix

The flow now skips its own repair after the tree (SKIP_CTS_REPAIR_TIMING = 1)
and runs `flow/encoder/post_cts.tcl`, which reads the constraints again with
clock_tree_built set and then repairs setup and hold. It added 48 delay cells
(sky130_fd_sc_hd__dlygate4sd3_1), which take the cells from 1244 to 1604 um².
The routed encoder then has 0.310 ns of hold slack, the worst between two
registers of the delay line, and 0.36 ns at the code outputs, both at the fast
corner (`signoff sim` of the flow bench on commit fad8af3).
