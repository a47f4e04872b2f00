* TRIM SEARCH
* Every code is tried in AC at 27 C and 1.2 V with 0.5 uA into the sensor, then the corner's
* temperature, supply and the bench's own input come back. The deck gives its own DC input as
* input_dc, and Itrim makes up the difference during the search.
* The code and supply are set with alter, never alterparam and reset, because an operating point
* after reset often fails to converge on these models. The codes are visited in Gray order, so each
* operating point starts from one that differs by a single trim bit; a step of all four bits (7 to 8)
* failed to converge at ss with the extracted core.
op
let corner_temp = v(temp_probe)
let corner_vdd = v(VDD)
let input_dc_value = v(input_dc_probe)
set corner_temp_text = "$&corner_temp"
set corner_vdd_text = "$&corner_vdd"
let trim_input = 0.5e-6 - input_dc_value
alter itrim dc = $&trim_input
setplot const
let best_code = -1
let best_error = 1e12
let best_f0 = 0
let search = 0
alter vdd dc = 1.2
option temp = 27
while search < 16
  let step3 = floor(search/8)
  let step2 = floor(search/4) - 2*floor(search/8)
  let step1 = floor(search/2) - 2*floor(search/4)
  let step0 = search - 2*floor(search/2)
  let bit3 = step3
  let bit2 = abs(step3 - step2)
  let bit1 = abs(step2 - step1)
  let bit0 = abs(step1 - step0)
  let code_tried = 8*bit3 + 4*bit2 + 2*bit1 + bit0
  alter vtrim3 dc = $&bit3 * 1.2
  alter vtrim2 dc = $&bit2 * 1.2
  alter vtrim1 dc = $&bit1 * 1.2
  alter vtrim0 dc = $&bit0 * 1.2
  ac dec 40 100k 10meg
  let f0_search = 0
  meas ac f0_search when vp(OUT)=-1.5707963 fall=1
  echo "trim_search: $&code_tried $&f0_search"
  let search_error = abs(f0_search - 1e6)
  if f0_search > 0
    if search_error < best_error
      let best_error = search_error
      let best_code = code_tried
      let best_f0 = f0_search
    end
  end
  setplot const
  let search = search + 1
end

* CHOSEN CODE AT THE CORNER
* A search with no measured f0 leaves best_code at -1; the post step fails the bench on it.
let chosen = best_code
if chosen < 0
  let chosen = 0
end
let bit3 = floor(chosen/8)
let bit2 = floor(chosen/4) - 2*floor(chosen/8)
let bit1 = floor(chosen/2) - 2*floor(chosen/4)
let bit0 = chosen - 2*floor(chosen/2)
alter vdd dc = $corner_vdd_text
alter vtrim3 dc = $&bit3 * $corner_vdd_text
alter vtrim2 dc = $&bit2 * $corner_vdd_text
alter vtrim1 dc = $&bit1 * $corner_vdd_text
alter vtrim0 dc = $&bit0 * $corner_vdd_text
alter itrim dc = 0
option temp = $corner_temp_text
let trim_code = best_code
let trim_f0_mhz = best_f0/1e6
let trim_at_end = (best_code = 0) + (best_code = 15)
print trim_code trim_f0_mhz trim_at_end
