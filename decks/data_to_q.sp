* stasync data-to-Q tables: {{ cell }} {{ corner }}
*==============================================================================
* data_to_q.sp
* Data-to-Q delay and output slew of an open latch
*==============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {{ process }}
.include "$ROOT/{{ netlist }}"
.temp {{ temp }}
.option reltol={{ reltol }} method=gear
.param vdd={{ vdd }} sr=100p w=1n cl=1f

*------------------------------------------------------------------------------
* Stimulus
*------------------------------------------------------------------------------
* The gate is tied to the supply, so the latch is open from the operating
* point on and Q follows D. D rises at 0.1 ns (cell_rise) and falls w after
* its ramp ends (cell_fall), both with the ramp sr, and then stays low for w.

vvdd   vpwr 0 {vdd}
vvss   vgnd 0 0
vdata  d    0 pwl(0 0 {0.1n} 0 {0.1n+sr} {vdd} {0.1n+sr+w} {vdd} {0.1n+2*sr+w} 0)
{{ instance }}
cload  q    0 {cl}

.control
set num_threads=1
set numdgt=15

let vin      = {{ vdd }} * {{ input_fraction }}
let vout     = {{ vdd }} * {{ output_fraction }}
let vlower   = {{ vdd }} * {{ lower_fraction }}
let vupper   = {{ vdd }} * {{ upper_fraction }}
let row      = 0
let column   = 0
let delay_rise = 0
let delay_fall = 0
let slew_rise  = 0
let slew_fall  = 0
let high     = 0
let low      = 0
let points   = 0
let qlow     = 0
{% for point in points %}

* point {{ point.row }},{{ point.column }}: ramp {{ point.ramp|spice }} s, load {{ point.load|spice }} F
alterparam sr = {{ point.ramp|spice }}
alterparam w = {{ point.width|spice }}
alterparam cl = {{ point.load|spice }}
reset
tran {{ point.tmax|spice }} {{ point.stop|spice }} 0 {{ point.tmax|spice }}
meas tran data_rise when v(d)=vin rise=1
meas tran data_fall when v(d)=vin fall=1
meas tran q_rise when v(q)=vout rise=LAST from={{ point.rise|spice }} to={{ point.fall|spice }}
meas tran lower_rise when v(q)=vlower rise=LAST from={{ point.rise|spice }} to={{ point.fall|spice }}
meas tran upper_rise when v(q)=vupper rise=LAST from={{ point.rise|spice }} to={{ point.fall|spice }}
meas tran q_fall when v(q)=vout fall=LAST from={{ point.fall|spice }}
meas tran upper_fall when v(q)=vupper fall=LAST from={{ point.fall|spice }}
meas tran lower_fall when v(q)=vlower fall=LAST from={{ point.fall|spice }}
meas tran qhigh find v(q) at={{ point.fall|spice }}
let points = length(v(q))
let qlow = v(q)[points - 1]
let row = {{ point.row }}
let column = {{ point.column }}
let delay_rise = q_rise - data_rise
let slew_rise = upper_rise - lower_rise
let delay_fall = q_fall - data_fall
let slew_fall = lower_fall - upper_fall
let high = qhigh / {{ vdd }}
let low = qlow / {{ vdd }}
echo STASYNC record point
print row column delay_rise slew_rise delay_fall slew_fall high low
echo STASYNC end
destroy all
{% endfor %}

echo STASYNC done
.endc
.end
