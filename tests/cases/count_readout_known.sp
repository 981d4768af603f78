* known readouts: 0xA53 then a 1, and the same with bit 5 unknown and no 1 behind it
va a 0 pwl(0 0 0.05n 1 2n 1 2.05n 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 0 10n 0 10.05n 1 12n 1 12.05n 0 14n 0 14.05n 1 16n 1 16.05n 0 18n 0 18.05n 0 20n 0 20.05n 1 22n 1 22.05n 1 24n 1 24.05n 1 26n 1)
vb b 0 pwl(0 0 0.05n 1 2n 1 2.05n 0 4n 0 4.05n 1 6n 1 6.05n 0 8n 0 8.05n 0 10n 0 10.05n 0.5 12n 0.5 12.05n 0 14n 0 14.05n 1 16n 1 16.05n 0 18n 0 18.05n 0 20n 0 20.05n 1 22n 1 22.05n 1 24n 1 24.05n 0 26n 0)
ra a 0 1k
rb b 0 1k
.tran 10p 27n
.control
run
let readout_from = 1n
let readout_step = 2n
let readout_signal = v(a)
source bench/count_readout.ctl
let good_count = readout_count
let good_errors = readout_errors
let readout_signal = v(b)
source bench/count_readout.ctl
let bad_count = readout_count
let bad_errors = readout_errors
let readout_from = 30n
source bench/count_readout.ctl
let late_errors = readout_errors
print good_count good_errors bad_count bad_errors late_errors
.endc
.end
