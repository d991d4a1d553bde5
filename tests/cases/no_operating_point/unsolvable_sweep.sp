* unsolvable_sweep: a DC sweep that loses its solution below zero, for tests
* The node settles where |v(n)| equals v(s), which has no answer for a
* negative v(s).
vs    s 0 dc 1
bpull 0 n i = 1u*(v(s) - abs(v(n)))
cn    n 0 1p

.control
dc vs 1 -1 -0.5
let node_v = v(n)[1]
echo "node_v = $&node_v"
.endc
.end
