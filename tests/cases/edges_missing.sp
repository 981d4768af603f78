* edge count with no signal given
v1 a 0 pwl(0 0 1n 0 1.1n 1.8)
r1 a 0 1k
.tran 10p 2n
.control
run
let edge_level = 0.9
let edge_from = 0
let edge_to = 2n
source bench/edges.ctl
print edge_count
.endc
.end
