* ============================================================================
* edges.inc  Breakpoints at the ends of the reference edges
* ============================================================================
* At a step limit of period/50 ngspice now and then loses the breakpoint at
* the end of a rising reference edge and steps over the edge in one step. At
* ss_cold that put a 30 mV excursion on out for a whole period and moved a
* zero-input average by 0.3 mV. This source drives nothing. Its edges start
* where the reference's end, so that each edge's end is set twice.
vedges  edges 0 pulse(0 1 10n 10n 10n {0.5/f_sig-10n} {1/f_sig})
redges  edges 0 1k
