* the larger of two unequal values, in both orders
v1 a 0 1
r1 a 0 1k
.op
.control
run
let worse_a = 1.25
let worse_b = 2.5
source bench/worse.ctl
let first_order = worse
let worse_a = 2.5
let worse_b = 1.25
source bench/worse.ctl
let second_order = worse
print first_order second_order
.endc
.end
