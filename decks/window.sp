* stasync window: {{ cell }} {{ corner }}, data {{ edge }}, reltol {{ reltol }}
*==============================================================================
* window.sp
* Offsets at which Q resolves at fixed times
*==============================================================================

{% from "trial.sp" import circuit, reference, trial with context -%}
{{ circuit() }}

.control
set num_threads=1
set numdgt=15

*------------------------------------------------------------------------------
* Vectors
*------------------------------------------------------------------------------

let vhalf     = {{ vdd }} * {{ output_fraction }}
let vnew      = {{ new_level }}
let vhigh     = {{ vdd }} * {{ decided }}
let vlow      = {{ vdd }} * (1 - {{ decided }})
let dlevel    = {{ vdd }} * {{ decision }}
let tcv       = {{ early|spice }}
let target    = 0
let f         = 0
let fu        = 0
let actual    = 0
let trun      = 0
let ext       = 0
let decided   = 0
let qe        = 0
let points    = 0
let captured  = 0
let tkv       = 0
let qx        = 0
let qs        = 0
let send      = 0
let excursion = 0
let delay     = 0
let tdv       = 0
let decision  = 0
let nominal   = 0
let b         = {{ balance|spice }}
let index     = 0
let side      = 0
let goal      = 0
let runstop   = 0
let dtarget   = 0
let delta     = 0
let miss      = 0
let xa        = 0
let xb        = 0
let x         = 0
let ra        = 0
let rb        = 0
let tries     = 0
let widened   = 0
let found     = 0
let weight    = 1
{%- if latch %}
let inband    = 0
let na        = 0
let nb        = 0
let lside     = -1
let lxa       = 0
let lxb       = 0
let ltime     = 0
{%- endif %}

* Each list ends with a spare 0, because ngspice cannot index a vector that
* holds one value.
compose sides values {{ sides|join(" ") }} 0
compose goals values {{ goals|map("spice")|join(" ") }} 0
compose nears values {{ nears|map("spice")|join(" ") }} 0
compose fars  values {{ fars|map("spice")|join(" ") }} 0
compose stops values {{ stops|map("spice")|join(" ") }} 0

* Ends already run by the baseline deck: knowns is 2 where both ends are
* known, 1 where only the near one is, with minus the logarithm of the
* applied distance and Q's time after the clock edge of each. Both are kept
* positive, because compose reads a minus sign between values as a
* subtraction.
compose knowns     values {{ knowns|join(" ") }} 0
compose neardepths values {{ near_depths|map("spice")|join(" ") }} 0
compose neardelays values {{ near_delays|map("spice")|join(" ") }} 0
compose fardepths  values {{ far_depths|map("spice")|join(" ") }} 0
compose fardelays  values {{ far_delays|map("spice")|join(" ") }} 0
{%- if latch %}
compose farinside values {{ far_inside|join(" ") }} 0
{%- endif %}

{#- point: one trial at distance dtarget on side, leaving delta and miss ---- #}
{% macro point() %}
  if side = 0
    let target = b - dtarget
  else
    let target = b + dtarget
  end
{{ trial("runstop") }}
  if side = 0
    let delta = b - actual
  else
    let delta = actual - b
  end
{%- if latch %}
  if captured = side
    echo STASYNC record failure
    print side goal dtarget captured delay
    echo STASYNC end
    quit
  end
  let inband = 0
  let miss = delay - nominal - goal
  if delay <= 0
    let inband = 1
    let miss = -1
  end
{%- else %}
  if delay <= 0 or captured = side
    echo STASYNC record failure
    print side goal dtarget captured delay
    echo STASYNC end
    quit
  end
  let miss = delay - nominal - goal
{%- endif %}
{% endmacro %}

*------------------------------------------------------------------------------
* {{ reference_title }}
*------------------------------------------------------------------------------

{{ reference() }}
let nominal = delay
echo STASYNC record nominal
print delay tkv
echo STASYNC end

*------------------------------------------------------------------------------
* Searches
*------------------------------------------------------------------------------
* Each search finds the distance from the balance point at which Q's last
* crossing comes goal after the nominal clock-to-Q. It starts from a near
* distance, where Q must come later, and a far one, which is widened by
* {{ ratio }} up to {{ widenings }} times until Q comes earlier. An end that is a
* sample of the baseline deck, at the same numerics and balance point, is
* taken from it instead of being run again. False position
* on the logarithm of the applied distance, with the Illinois weighting, then
* runs until the miss is within {{ tolerance }} s, or until a trial lands on an
* end again because the six-digit data time cannot step any finer. Either end
* failing, or {{ tries }} trials without a stop, fails the deck. The record
* gives both final ends, whose misses have opposite signs.{% if latch %}
* This latch's Q is timed where it last enters the 10% band of its final
* rail, from its D-to-Q reference. A trial in which Q never leaves its band is
* early and has no miss. Beside such an end the search halves the bracket in
* ln(distance) instead, and stops when the bracket is narrower than
* {{ leave_tolerance|spice }}, because the goal then lies at d_leave, the
* largest distance at which Q leaves its band. The goals of a side rise, so a
* later goal that the late end of the last d_leave still comes after has the
* same d_leave, and its record repeats those ends without a trial.{% endif %}

let tcv = $&b
while index < {{ goals|length }}
  let side = sides[index]
  let goal = goals[index]
  let runstop = stops[index]
{%- if latch %}

  * d_leave again, where the last such ends still hold the goal
  let found = 0
  if side = lside and goal < ltime
    let xa = lxa
    let ra = ltime - goal
    let na = 0
    let xb = lxb
    let rb = -1
    let nb = 1
    let found = 3
    let tries = 0
    let widened = 0
  end
  if found = 0
{%- endif %}

  * near end, the baseline's own trial where known
  let dtarget = nears[index]
  if knowns[index] > 0
    let xa = 0 - neardepths[index]
    let miss = neardelays[index] - nominal - goal
  else
{{ point() }}
    let xa = ln(delta)
  end
  if miss <= 0
    echo STASYNC record failure
    print side goal dtarget miss
    echo STASYNC end
    quit
  end
  let ra = miss
{%- if latch %}
  let na = 0
{%- endif %}

  * far end, widened until Q comes earlier
  let dtarget = fars[index]
  if knowns[index] > 1
    let xb = 0 - fardepths[index]
    let rb = fardelays[index] - nominal - goal
{%- if latch %}
    let nb = farinside[index]
    if nb = 1
      let rb = -1
    end
{%- endif %}
  else
{{ point() }}
    let xb = ln(delta)
    let rb = miss
{%- if latch %}
    let nb = inband
{%- endif %}
  end
  let widened = 0
  while rb >= 0 and widened < {{ widenings }}
    let xa = xb
    let ra = rb
    let dtarget = dtarget * {{ ratio|spice }}
{{ point() }}
    let xb = ln(delta)
    let rb = miss
{%- if latch %}
    let nb = inband
{%- endif %}
    let widened = widened + 1
  end
  if rb >= 0
    echo STASYNC record failure
    print side goal dtarget miss widened
    echo STASYNC end
    quit
  end

  * false position
  let weight = 1
  let tries = 0
  let found = 0
  while found = 0 and tries < {{ tries }}
{%- if latch %}
    if na = 1 or nb = 1
      let x = (xa + xb) / 2
    else
      let x = xb - rb * (xb - xa) / (rb - ra * weight)
    end
{%- else %}
    let x = xb - rb * (xb - xa) / (rb - ra * weight)
{%- endif %}
    let dtarget = exp(x)
{{ point() }}
    let tries = tries + 1
    let x = ln(delta)
    if abs(x - xa) < 1e-12 or abs(x - xb) < 1e-12
      let found = 2
    else
      if miss * rb < 0
        let xa = xb
        let ra = rb
{%- if latch %}
        let na = nb
{%- endif %}
        let weight = 1
      else
        let weight = weight / 2
      end
      let xb = x
      let rb = miss
{%- if latch %}
      let nb = inband
{%- endif %}
      if abs(miss) <= {{ tolerance|spice }}
        let found = 1
      end
{%- if latch %}
      if na = 1 or nb = 1
        if abs(xa - xb) <= {{ leave_tolerance|spice }}
          let found = 3
        end
      end
{%- endif %}
    end
  end
  if found = 0
    echo STASYNC record failure
    print side goal dtarget miss tries
    echo STASYNC end
    quit
  end
{%- if latch %}
  end

  * ends of a d_leave, kept for the next goal of this side
  if na = 1 or nb = 1
    let lside = side
    if na = 1
      let lxa = xb
      let ltime = rb + goal
      let lxb = xa
    else
      let lxa = xa
      let ltime = ra + goal
      let lxb = xb
    end
  end
{%- endif %}
  echo STASYNC record window
  print side goal xa ra xb rb found tries widened{% if latch %} na nb{% endif %}
  echo STASYNC end
  let index = index + 1
end

echo STASYNC done
.endc
.end
