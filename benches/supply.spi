Vdd VDD 0 {vdd}
