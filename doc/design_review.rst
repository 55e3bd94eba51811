Albanc: cases from the second review of the plan
=================================================

Cases found by reading the plan and the specification, each checked here by the shortest simulation
that shows it, and kept as a row of the project's sign-off configuration where it held.

Case 1: a dead lowest code bit passes every binding row
-------------------------------------------------------

Held for the plan. If the dR segment of the R1 bank is always shorted (a wiring slip in the bank or in
the code logic), codes 1, 3, 5 and 7 repeat codes 0, 2, 4 and 6. At the plan's 91% centring every code
stays inside the 15% window, so the function row alone would pass a bank with four codes.

Fixed in the codes bench: it prints each step between neighbouring codes, and its worst error is 100
unless all seven steps are increases of 0.10 to 0.18 pF. Two rows of the project's configuration hold
the least and the largest step at tt (codes_min_step, codes_max_step; 0.122 and 0.129 pF on the
schematic). The planted fault dead_lsb_switch (the dR switch's PMOS gate on VSS) fails both
function_codes_typ and codes_min_step in the sign-off's fault check.
