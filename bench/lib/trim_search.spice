* ----------------------------------------------------------------------------
* trim_search.spice  Production trim at 27 C and 1.2 V
* ----------------------------------------------------------------------------
* Included after the fixture in every full-chip deck. It sweeps the code on
* the monitor with the inputs at vcm, keeps the code nearest 10 Mohm in the
* shell variable trim_best, and restores the row's temperature and supply.
* The monitor is driven at the slaves' mean level m = vcm + (output common
* mode - vcm)/2, because its conductance moves about 3 % a mV with its
* common mode, and at m +/- 1.25 mV, the 2.5 mV that each slave carries when
* the in-situ R1 is read with 5 mV across the inputs: 10 mV across reads the
* sinh's chord, about 1 % under the small-signal value at ss, 27 C. The deck
* must name its supply source vsup and give it a dc value. The master
* follows the input common mode, so an input more than 0.25 mV from vcm
* during the sweep stops the run with an error, and so does a monitor
* outside 2 Mohm to 50 Mohm at the kept code, which is a dead or latched
* chip. A deck with a .save list must keep v(xio.code), v(trim_temp),
* v(trim_vdd), v(inp), v(inn), v(vcm), v(outp), v(outn) and i(v.xio.vmonp).

btrimtemp  trim_temp  0  v = temper
vtrimvdd   trim_vdd   0  dc {vdd}

.control
op
let row_temp = v(trim_temp)
let row_vdd = v(trim_vdd)
set row_temp = "$&row_temp"
set row_vdd = "$&row_vdd"

option temp = 27
alter vsup dc = 1.2
op
let monitor_shift = ((v(outp) + v(outn))/2 - v(vcm))/2
let monitor_high = monitor_shift + 1.25m
let monitor_low = monitor_shift - 1.25m
set monitor_high = "$&monitor_high"
set monitor_low = "$&monitor_low"
alter v.xio.vmonp dc = $monitor_high
alter v.xio.vmonn dc = $monitor_low
dc v.xio.vcode 0 15 1
let monitor = 2.5m/abs(i(v.xio.vmonp))
set wr_singlescale
set wr_vecnames
wrdata trim_monitor.txt monitor
let input_p_error = vecmax(abs(v(inp) - v(vcm)))
let input_n_error = vecmax(abs(v(inn) - v(vcm)))
if input_p_error > 0.25m or input_n_error > 0.25m
  echo "error: trim search: inputs sit $&input_p_error V and $&input_n_error V from vcm"
  quit 1
end
let error = abs(monitor - 10e6)
let hit = error le vecmin(error)
let best = vecmax(hit*v(xio.code))
let best_monitor = vecmax(hit*monitor)
set trim_best = "$&best"
set trim_monitor = "$&best_monitor"
echo "trim_code = $&best"
if best_monitor < 2e6 or best_monitor > 50e6
  echo "error: trim search: monitor reads $&best_monitor ohm at code $&best, not a running chip"
  quit 1
end

alter v.xio.vcode dc = $trim_best
alter v.xio.vmonp dc = 0
alter v.xio.vmonn dc = 0
alter vsup dc = $row_vdd
option temp = $row_temp
.endc
