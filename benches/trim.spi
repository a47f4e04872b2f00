* TRIM SEARCH
* Every code is tried in AC at 27 C and 1.2 V, then the corner's temperature and supply come back.
op
let corner_temp = v(temp_probe)
let corner_vdd = v(VDD)
set corner_temp_text = "$&corner_temp"
set corner_vdd_text = "$&corner_vdd"
setplot const
let best_code = -1
let best_error = 1e12
let best_f0 = 0
let search = 0
while search < 16
  set search_text = "$&search"
  alterparam code = $search_text
  alterparam vdd = 1.2
  reset
  option temp = 27
  ac dec 40 100k 10meg
  let f0_search = 0
  meas ac f0_search when vp(OUT)=-1.5707963 fall=1
  let search_error = abs(f0_search - 1e6)
  if search_error < best_error
    let best_error = search_error
    let best_code = search
    let best_f0 = f0_search
  end
  let search = search + 1
end
set best_code_text = "$&best_code"
alterparam code = $best_code_text
alterparam vdd = $corner_vdd_text
reset
option temp = $corner_temp_text
setplot const
let trim_code = best_code
let trim_f0_mhz = best_f0/1e6
let trim_at_end = (best_code = 0) + (best_code = 15)
print trim_code trim_f0_mhz trim_at_end
