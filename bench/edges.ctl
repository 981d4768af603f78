* rising edges of edge_signal through edge_level between edge_from and edge_to, into edge_count
.control
let edge_high = edge_signal gt edge_level
let edge_points = length(edge_high)
let edge_rising = edge_high[1,edge_points-1] gt edge_high[0,edge_points-2]
let edge_times = time[1,edge_points-1]
let edge_count = floor(mean(edge_rising * (edge_times gt edge_from) * (edge_times lt edge_to)) * length(edge_rising) + 0.5)
.endc
