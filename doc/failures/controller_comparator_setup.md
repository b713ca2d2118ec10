# sar_ctrl: the comparator decisions miss setup at the flow's slow corner

## Symptom

The stock OpenROAD flow of sar_ctrl (`make flow`, the kit's slow Liberty at 1.08 V and 125 C
and fast at 1.32 V and -40 C, 5% derate) routes with no violation and meets hold (0.236 ns
slow, 0.071 ns fast), but setup misses: -1.737 ns at the slow corner and -0.482 ns at the fast
one. The first run was a scratch `signoff sim` of the flow bench, 717 CPU seconds.

## Cause

Both comparators are clocked in the second half of the bit cycle and the controller takes
their decision at the next rising edge. At the slow corner clk_cmp_fine leaves the controller
0.50 ns after clk_bit falls, and the constraint gives the fine comparator its own row's 2.1 ns
from clock to valid output. The register clock arrives about 0.52 ns late, and setup and
uncertainty take another 0.26 ns, so about 0.16 ns is left from the cmp_fine pin to a
register input.

- cmp_fine goes through `fine_sar_rule` into `conn_u_q` and `conn_l_q`, about 1.85 ns.
- cmp_coarse goes into `up_q` and `dn_q` through the cycle decode, 0.54 ns (-0.42 ns slack
  at the slow corner, +0.05 ns at the fast one).

No constraint setting closes this, because even a bare register at the pin barely fits in
0.16 ns. The half cycle has to be shared differently. The candidates are precomputing both
outcomes so that the decision only selects at the register, a comparator clock that leaves
earlier than the clock tree allows now, or a capture of the decision that does not wait for
the next rising edge.

The same run puts the controller's clock-to-output at 1.08 to 1.35 ns for registered outputs
and up to 2.51 ns for the decoded connection outputs at the slow corner, against the 0.3 ns
that the transistor benches give their bridges.

No repair has been tried yet.
