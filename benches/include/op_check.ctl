* ============================================================================
* op_check.ctl  Chain operating point with the settle pulse over
* ============================================================================
* Runs inside a .control block after an operating point, or after a
* transient that starts from one at a steady supply, with v(vdd) and
* v(xdut.settle) saved. The DC solution of the product has settle low, so a
* solution with settle high is a state of the homotopy and voids the run.

let settle_at_op = vecmax(v(xdut.settle) / v(vdd))
if settle_at_op > 0.5
  echo "Error: the chain's operating point holds the settle pulse high"
end
