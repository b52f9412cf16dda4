* stasync setup and hold: {{ cell }} {{ corner }}, pin {{ pin }}
*==============================================================================
* constraint.sp
* Setup and hold by bisection on {% if latch %}D-to-Q push-out and Q disturbance{% else %}clock-to-Q push-out{% endif %}
*==============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {{ process }}
.include "$ROOT/{{ netlist }}"
.temp {{ temp }}
.option reltol={{ reltol }} trtol={{ trtol }} chgtol={{ chgtol }} method={{ method }}
.param vdd={{ vdd }} sr=100p dr=100p w=1n a1=1n o1=0 a2=2n o2=0 v0=0 v1=1

*------------------------------------------------------------------------------
* Stimulus
*------------------------------------------------------------------------------
{% if latch -%}
* The gate starts high, so the latch is open and Q follows D. A short low
* pulse with {{ store_ramp|spice }} s edges stores the level opposite to
* the one captured next. The gate then stays high for w and falls with the
* characterised ramp sr, crossing 50% at the time each case names.
{% else -%}
* A short first clock pulse with {{ store_ramp|spice }} s edges stores the level
* opposite to the one captured next. The clock then stays low for w and rises
* with the characterised ramp sr, crossing 50% at the time each case names.
{% endif -%}
* The data pin moves from v0 to v1 (fractions of the supply) at td1 and back
* at td2, both times at 50%. A setup case moves td1 towards the clock edge
* under test from a reference far ahead of it; a hold case sets up the
* captured level early and moves td2 from a reference after the run.
*
* Each data edge is a behavioural ramp of dr. Unlike a PWL source it puts no
* breakpoint at the moving edge: a PWL corner that the time steps reached
* within a few ulps stopped runs, ngspice cutting its step to 2.5e-24 s.
* td1 = a1 + o1 and td2 = a2 + o2, where the anchor a is the case's clock
* edge or fixed time, written in full, and the offset o carries the
* bisection, because ngspice substitutes vectors into commands with six
* digits only.
*
* A bracket end on the wrong side stops the deck with a failure record. A
* bounded case, which brackets a value known beforehand, records instead
* which side of its bracket the data time lies (outside -1 below the low
* end, 1 above the high end) and is not bisected.{% if latch %}
*
* Q follows D while the gate is high, so a setup run is timed from the data
* edge. It passes when Q ends at the captured level and crosses 50% at most
* {{ push_out }} times the reference D-to-Q delay after the data edge. A hold
* run passes when Q ends at the captured level and, after the gate edge,
* moves from it by at most {{ disturbance }} of the supply.{% endif %}

vvdd   vpwr 0 {vdd}
vvss   vgnd 0 0
{% if latch -%}
vclock clk  0 pwl(0 {vdd} {{ store_at|spice }} {vdd} {{ (store_at + store_ramp)|spice }} 0
+                     {{ (store_at + store_ramp + store_width)|spice }} 0
+                     {{ (store_at + 2 * store_ramp + store_width)|spice }} {vdd}
+                     { {{ (store_at + 2 * store_ramp + store_width)|spice }}+w } {vdd}
+                     { {{ (store_at + 2 * store_ramp + store_width)|spice }}+w+sr } 0)
{% else -%}
vclock clk  0 pwl(0 0 {{ store_at|spice }} 0 {{ (store_at + store_ramp)|spice }} {vdd}
+                     {{ (store_at + store_ramp + store_width)|spice }} {vdd}
+                     {{ (store_at + 2 * store_ramp + store_width)|spice }} 0
+                     { {{ (store_at + 2 * store_ramp + store_width)|spice }}+w } 0
+                     { {{ (store_at + 2 * store_ramp + store_width)|spice }}+w+sr } {vdd})
{% endif -%}
bdata  d    0 v = {vdd} * ({v0} + ({v1} - {v0}) * (min(1, max(0, (time - a1 - o1) / dr + 0.5))
+                                        - min(1, max(0, (time - a2 - o2) / dr + 0.5))))
{{ instance }}
cload  q    0 {{ load|spice }}

.control
set num_threads=1
set numdgt=15

let vhalf     = {{ vdd }} * {{ output_fraction }}
let vclk      = {{ vdd }} * {{ input_fraction }}
let level     = 0
let points    = 0
let qe        = 0
let tk        = 0
let delay     = 0
let passed    = 0
let reference = 0
let lo        = 0
let hi        = 0
let mid       = 0
let edge      = 0
let offset    = 0
let steps     = 0
let case      = 0{% if latch %}
let moved     = 0{% endif %}

{#- run: one transient, leaving passed (Q ends at the captured level and is at
    most push_out later than reference) and delay, timed from the clock edge
    tk or, in a latch's setup, from the data edge at edge. In a latch's hold
    it leaves passed (Q ends at the captured level and moves from it by at
    most disturbance after tk) and moved, Q's largest move ----------------- #}
{% macro run(item) %}
  reset
  tran {{ item.tmax|spice }} {{ item.stop|spice }} 0 {{ item.tmax|spice }}
  let points = length(v(q))
  let qe = v(q)[points - 1] / {{ vdd }}
  meas tran tkm when v(clk)=vclk {{ "fall" if latch else "rise" }}=2
  let tk = tkm
  let delay = -1
  let passed = 0
  if abs(qe - {{ item.captured }}) < 0.1
{% if latch and item.kind == "hold" %}
{% if item.captured %}
    meas tran qfar min v(q) from=$&tk
    let moved = 1 - qfar / {{ vdd }}
{% else %}
    meas tran qfar max v(q) from=$&tk
    let moved = qfar / {{ vdd }}
{% endif %}
    if moved <= {{ disturbance }}
      let passed = 1
    end
{%- else -%}
{% if item.captured %}
    meas tran tqm when v(q)=vhalf rise=LAST from=$&{{ "edge" if latch else "tk" }}
{% else %}
    meas tran tqm when v(q)=vhalf fall=LAST from=$&{{ "edge" if latch else "tk" }}
{% endif %}
    let delay = tqm - {{ "edge" if latch else "tk" }}
    if delay <= {{ push_out }} * reference
      let passed = 1
    end
{%- endif %}
  end
  destroy all
{% endmacro %}

{#- place: the data edge under test at distance mid from the clock edge ---- #}
{% macro place(item) %}
{% if item.kind == "setup" %}
  let edge = {{ item.clock|spice }} - mid
  let offset = 0 - mid
  alterparam o1 = $&offset
{% else %}
  let edge = {{ item.clock|spice }} + mid
  alterparam o2 = $&mid
{% endif %}
{% endmacro %}
{% for item in cases %}{% set judged = "moved" if latch and item.kind == "hold" else "delay" %}

*------------------------------------------------------------------------------
* case {{ loop.index0 }}: {{ item.kind }}, data {{ item.edge }}, clock ramp {{ item.clock_ramp|spice }} s, data ramp {{ item.data_ramp|spice }} s
*------------------------------------------------------------------------------

let case = {{ loop.index0 }}
alterparam sr = {{ item.clock_ramp|spice }}
alterparam dr = {{ item.data_ramp|spice }}
alterparam w = {{ item.width|spice }}
alterparam v0 = {{ item.v0 }}
alterparam v1 = {{ item.v1 }}
{% if item.kind == "setup" %}
alterparam a1 = {{ item.clock|spice }}
alterparam o1 = {{ (item.td1 - item.clock)|spice }}
alterparam a2 = {{ item.td2|spice }}
alterparam o2 = 0
{% else %}
alterparam a1 = {{ item.td1|spice }}
alterparam o1 = 0
alterparam a2 = {{ item.clock|spice }}
alterparam o2 = {{ (item.td2 - item.clock)|spice }}
{% endif %}

* reference, data far from the edge
let reference = 1
{% if latch and item.kind == "setup" -%}
let edge = {{ item.td1|spice }}
{% endif -%}
{{ run(item) }}
if passed = 0
  let reference_q = qe
  echo STASYNC record failure
  print case reference_q{% if latch %} {{ judged }}{% endif %}
  echo STASYNC end
  quit
end
let reference = {{ judged }}

* bracket ends, judged against that reference
let outside = 0
let mid = {{ item.low|spice }}
{{ place(item) }}
{{ run(item) }}
if passed = 1
{% if item.bounded %}
  let outside = -1
{% else %}
  let low_end = mid
  echo STASYNC record failure
  print case low_end {{ judged }} reference
  echo STASYNC end
  quit
{% endif %}
end
if outside = 0
  let mid = {{ item.high|spice }}
{{ place(item) }}
{{ run(item) }}
  if passed = 0
{% if item.bounded %}
    let outside = 1
{% else %}
    let high_end = mid
    echo STASYNC record failure
    print case high_end {{ judged }} reference
    echo STASYNC end
    quit
{% endif %}
  end
end

* bisection, inside the bracket only
let lo = {{ item.low|spice }}
let hi = {{ item.high|spice }}
let steps = 0
if outside = 0
  while hi - lo > {{ resolution|spice }}
    let mid = (lo + hi) / 2
{{ place(item) }}
{{ run(item) }}
    if passed = 1
      let hi = mid
    else
      let lo = mid
    end
    let steps = steps + 1
  end
end
echo STASYNC record constraint
print case hi lo reference steps outside
echo STASYNC end
{% endfor %}

echo STASYNC done
.endc
.end
