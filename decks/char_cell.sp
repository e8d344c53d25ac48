* dewl leakage and load limit of {{cell}}
{{header}}
{{subckt}}

* Keep gmin far below the devices' own leakage, which it would otherwise swamp
.option gmin=1e-15
Vsupply vdd 0 {vdd}
{{sources}}
Xdut {{connections}} {{cell}}
Cload {{output}} 0 {{load}}

.control
set num_threads=1

* Leakage at each input state
{{leakage}}

* Bisect ln(load) for the load whose slower output edge has a 20-80 % slew of {{limit}} s
{{sides}}
setplot const
* Stretch the pulse's high time with the load, which moves its last two times
compose base values {{pulse}}
compose stretch values 0 0 0 0 0 0 1 0 1 0
let lower = {{low_log}}
let upper = {{high_log}}
repeat {{steps}}
  setplot const
  let middle = (lower + upper) / 2
  let cap = exp(middle)
  let half = {{half_base}} + {{half_per_farad}} * cap
  let tstop = {{tstart}} + 2 * ({{ramp}} + half)
  let tmax = tstop / {{steps_per_run}}
  alter cload = cap
  alter @{{switch}}[pwl] = base + half * stretch
  tran $&tmax $&tstop 0 $&tmax
  meas tran rise_low when v({{output}})={{low_volts}} rise=1
  meas tran rise_high when v({{output}})={{high_volts}} rise=1
  meas tran fall_high when v({{output}})={{high_volts}} fall=1
  meas tran fall_low when v({{output}})={{low_volts}} fall=1
  let rise_slew = rise_high - rise_low
  let fall_slew = fall_low - fall_high
  let worst = rise_slew
  if fall_slew > rise_slew
    let worst = fall_slew
  end
  echo "LIMIT $&const.cap $&rise_slew $&fall_slew"
  if worst > {{limit}}
    let const.upper = const.middle
  else
    let const.lower = const.middle
  end
end
let lower_cap = exp(const.lower)
let upper_cap = exp(const.upper)
echo "BRACKET $&lower_cap $&upper_cap"
.endc
.end
