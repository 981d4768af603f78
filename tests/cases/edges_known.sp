* known edges: rising at 1, 5 and 8 ns, falling at 2, 6 and 9.5 ns
v1 a 0 pwl(0 0 1n 0 1.1n 1.8 2n 1.8 2.1n 0 5n 0 5.1n 1.8 6n 1.8 6.1n 0 8n 0 8.1n 1.8 9.5n 1.8 9.6n 0)
r1 a 0 1k
.tran 10p 10n
.control
run
let edge_signal = v(a)
let edge_level = 0.9
let edge_from = 0
let edge_to = 10n
source bench/edges.ctl
let all_rising = edge_count
let edge_from = 4n
source bench/edges.ctl
let late_rising = edge_count
let edge_from = 1.5n
let edge_to = 7n
source bench/edges.ctl
let middle_rising = edge_count
let edge_signal = -v(a)
let edge_level = -0.9
source bench/edges.ctl
let middle_falling = edge_count
print all_rising late_rising middle_rising middle_falling
.endc
.end
