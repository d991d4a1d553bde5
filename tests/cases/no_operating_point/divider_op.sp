* divider_op: a resistive divider, for the operating-point tests
vsup  a 0 1
rtop  a m 1k
rbot  m 0 3k

.control
op
let node_v = v(m)
echo "node_v = $&node_v"
.endc
.end
