* count shifted out MSB first on readout_signal, read at readout_from and every readout_step after, with a 1 behind it, into readout_count and readout_errors
.control
let readout_count = 0
let readout_errors = 0
let readout_index = 0
while readout_index < 13
  let readout_at = readout_from + readout_index * readout_step
  let readout_window = (time gt readout_at - 0.2n) * (time lt readout_at + 0.2n)

  * a level between the rails is an unknown bit
  let readout_bit = 0
  if mean(readout_window) > 0
    let readout_level = mean(readout_signal * readout_window) / mean(readout_window)
    if readout_level > 0.9
      let readout_bit = 1
    else
      if readout_level > 0.1
        let readout_errors = readout_errors + 1
        echo "readout error: bit $&readout_index unknown"
      end
    end
  else
    let readout_errors = readout_errors + 1
    echo "readout error: nothing simulated at bit $&readout_index"
  end

  if readout_index < 12
    let readout_count = 2 * readout_count + readout_bit
  else
    if readout_bit < 0.5
      let readout_errors = readout_errors + 1
      echo "readout error: the chain did not shift"
    end
  end
  let readout_index = readout_index + 1
end
.endc
