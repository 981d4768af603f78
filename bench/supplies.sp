* quaspad steady supplies and SPAD bias
vvq vq 0 {vq}
vvdd vdd 0 {vdd}
vcathode cathode 0 {vbd + vex}
