* unsolvable_op: a node with no DC solution, for the operating-point tests
* The source always pushes current into the capacitor's node, more the
* further it is from ground, so only a transient settles anywhere.
bpush 0 n i = 1u + 1u*abs(v(n))
cn    n 0 1p
rload a 0 1k
va    a 0 1

.control
op
let node_v = v(n)
echo "node_v = $&node_v"
.endc
.end
