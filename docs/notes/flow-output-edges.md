# Logic flow: slow edges on S2, and a port limit the resizer does not repair

**What failed.** The first routed albanc_ctrl (stock OpenROAD flow, ihp-sg13g2, slow and fast
Liberty, 5% derate; bench flow) met every timing row with room (setup 4.18 ns, hold 0.41 ns, no
violation), but drove S2 (0.28 pF of PMOS gate in the R1 bank) from a buf_1: a 1.77 ns edge at the
slow corner, against the about 1 ns edges of the schematic's inv_4 and inv_8 (the header of the
logic's schematic) with which the bank's code-change runs were simulated. Liberty's 2.5 ns limit and
buf_1's 0.3 pF limit both passed, so nothing flagged it.

**Cause.** The flow buffers each port (buffer_ports) with the least buffer, and repairs only the
Liberty limits: 0.28 pF sits just under buf_1's 0.3 pF (S0 and S1, over it, got a buf_8 and a
buf_4). A `set_max_transition 1.0 [all_outputs]` then reported the port as violated (max slew 1),
yet repair_design neither resized nor buffered it: it repairs a driver pin's limit, and a limit set
on an output port is only checked at the port.

**Fix.** `set_max_transition 1.0 [current_design]` in the flow's constraints: the limit now applies
at the driver, and the resizer gives S2 a buf_4. Routed result (same flow, 6_final with its SPEF,
OpenSTA with one corner loaded): S edges at most 0.58 ns at slow and 0.25 ns at fast; S0 buf_8, S1
and S2 buf_4, S_B buf_1; setup slack 4.99 ns at slow (5.55 at fast), hold slack 0.42 ns at fast
(0.70 at slow), no routing DRC, slew, capacitance or fanout violation.
