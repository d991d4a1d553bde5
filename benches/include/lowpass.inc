* ============================================================================
* lowpass.inc  External output low-pass on node out
* ============================================================================
* Two RC sections at 9.95 Hz, and 10 pF of pin and board capacitance.
cpin   out 0 10p
rlp1   out lp1 40k
clp1   lp1 0 400n
rlp2   lp1 lp2 40k
clp2   lp2 0 400n
