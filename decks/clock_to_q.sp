* stasync clock-to-Q tables: {{ cell }} {{ corner }}
*==============================================================================
* clock_to_q.sp
* Clock-to-Q delay and output slew over the NLDM grid
*==============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {{ process }}
.include "$ROOT/{{ netlist }}"
.temp {{ temp }}
.option reltol={{ reltol }} method=gear
.param vdd={{ vdd }} sr=100p w=1n cl=1f

*------------------------------------------------------------------------------
* Stimulus
*------------------------------------------------------------------------------
* The clock rises three times, w apart at the flat parts. The first edge
* stores 0, the second captures 1 (cell_rise) and the third captures 0
* (cell_fall). Data moves halfway through each low phase with a {{ data_ramp|spice }} s ramp.

vvdd   vpwr 0 {vdd}
vvss   vgnd 0 0
vclock clk  0 pwl(0 0 {0.1n} 0 {0.1n+sr} {vdd} {0.1n+sr+w} {vdd} {0.1n+2*sr+w} 0
+                     {0.1n+2*sr+2*w} 0 {0.1n+3*sr+2*w} {vdd} {0.1n+3*sr+3*w} {vdd}
+                     {0.1n+4*sr+3*w} 0 {0.1n+4*sr+4*w} 0 {0.1n+5*sr+4*w} {vdd})
vdata  d    0 pwl(0 0 {0.1n+2*sr+1.5*w} 0 {0.1n+2*sr+1.5*w+{{ data_ramp|spice }}} {vdd}
+                     {0.1n+4*sr+3.5*w} {vdd} {0.1n+4*sr+3.5*w+{{ data_ramp|spice }}} 0)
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
meas tran clock2 when v(clk)=vin rise=2
meas tran clock3 when v(clk)=vin rise=3
meas tran q2 when v(q)=vout rise=LAST from={{ point.rise2|spice }} to={{ point.rise3|spice }}
meas tran lower2 when v(q)=vlower rise=LAST from={{ point.rise2|spice }} to={{ point.rise3|spice }}
meas tran upper2 when v(q)=vupper rise=LAST from={{ point.rise2|spice }} to={{ point.rise3|spice }}
meas tran q3 when v(q)=vout fall=LAST from={{ point.rise3|spice }}
meas tran upper3 when v(q)=vupper fall=LAST from={{ point.rise3|spice }}
meas tran lower3 when v(q)=vlower fall=LAST from={{ point.rise3|spice }}
meas tran qhigh find v(q) at={{ point.rise3|spice }}
let points = length(v(q))
let qlow = v(q)[points - 1]
let row = {{ point.row }}
let column = {{ point.column }}
let delay_rise = q2 - clock2
let slew_rise = upper2 - lower2
let delay_fall = q3 - clock3
let slew_fall = lower3 - upper3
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
