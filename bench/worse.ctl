* the larger of worse_a and worse_b, into worse
.control
let worse = worse_a
if worse_b > worse_a
  let worse = worse_b
end
.endc
