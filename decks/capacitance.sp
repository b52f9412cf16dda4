* stasync pin capacitance: {{ cell }} {{ corner }}
*==============================================================================
* capacitance.sp
* Input pin capacitance from charge over swing
*==============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {{ process }}
.include "$ROOT/{{ netlist }}"
.temp {{ temp }}
.option reltol={{ reltol }} method=gear

*------------------------------------------------------------------------------
* Stimulus
*------------------------------------------------------------------------------
* Each input has its own source. In each run one pin rises at {{ rise|spice }} s and
* falls at {{ fall|spice }} s with a {{ ramp|spice }} s ramp, the others hold the levels
* given for that run, and the charge through the pin's source is integrated
* over each edge and the {{ settle|spice }} s after it.

vvdd vpwr 0 {{ vdd }}
vvss vgnd 0 0
{% for pin in pins %}
v{{ pin|lower }} n{{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
{{ instance }}
cload q 0 {{ load|spice }}

.control
set num_threads=1
set numdgt=15

let rise_charge = 0
let fall_charge = 0
{% for run in runs %}

* {{ run.pin }}
{% for pin in pins %}
{% if pin == run.pin %}
alter @v{{ pin|lower }}[pwl] = [ 0 0 {{ rise|spice }} 0 {{ (rise + ramp)|spice }} {{ vdd }} {{ fall|spice }} {{ vdd }} {{ (fall + ramp)|spice }} 0 ]
{% else %}
alter @v{{ pin|lower }}[pwl] = [ 0 {{ run.levels[pin] * vdd }} 1 {{ run.levels[pin] * vdd }} ]
{% endif %}
{% endfor %}
tran {{ tmax|spice }} {{ stop|spice }} 0 {{ tmax|spice }}
meas tran qr integ i(v{{ run.pin|lower }}) from={{ (rise - settle / 10)|spice }} to={{ (rise + ramp + settle)|spice }}
meas tran qf integ i(v{{ run.pin|lower }}) from={{ (fall - settle / 10)|spice }} to={{ (fall + ramp + settle)|spice }}
let rise_charge = -qr
let fall_charge = qf
echo STASYNC record {{ run.pin }}
print rise_charge fall_charge
echo STASYNC end
destroy all
{% endfor %}

echo STASYNC done
.endc
.end
