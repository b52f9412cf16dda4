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

* Each list ends with a spare 0, because ngspice cannot index a vector that
* holds one value.
compose sides values {{ sides|join(" ") }} 0
compose goals values {{ goals|map("spice")|join(" ") }} 0
compose nears values {{ nears|map("spice")|join(" ") }} 0
compose fars  values {{ fars|map("spice")|join(" ") }} 0
compose stops values {{ stops|map("spice")|join(" ") }} 0

{#- point: one trial at distance dtarget on side, leaving delta and miss ---- #}
{% macro point() %}
  if side = 0
    let target = b - dtarget
  else
    let target = b + dtarget
  end
{{ trial("runstop") }}{% if lag is not none %}
  let delay = {{ lag|spice }}
  if decision > 0
    let delay = decision + {{ lag|spice }}
  end{% endif %}
  if side = 0
    let delta = b - actual
  else
    let delta = actual - b
  end
  if delay <= 0 or captured = side
    echo STASYNC record failure
    print side goal dtarget captured delay
    echo STASYNC end
    quit
  end
  let miss = delay - nominal - goal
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
* {{ ratio }} up to {{ widenings }} times until Q comes earlier. False position
* on the logarithm of the applied distance, with the Illinois weighting, then
* runs until the miss is within {{ tolerance }} s, or until a trial lands on an
* end again because the six-digit data time cannot step any finer. Either end
* failing, or {{ tries }} trials without a stop, fails the deck. The record
* gives both final ends, whose misses have opposite signs.{% if lag is not none %}
* This latch is timed where its loop decides plus the output lag of its
* baseline, {{ lag|spice }} s, and its reference is its D-to-Q delay. A trial
* whose loop stays decided through the gate edge is timed as if it decided
* at the edge.{% endif %}

let tcv = $&b
while index < {{ goals|length }}
  let side = sides[index]
  let goal = goals[index]
  let runstop = stops[index]

  * near end
  let dtarget = nears[index]
{{ point() }}
  if miss <= 0
    echo STASYNC record failure
    print side goal dtarget miss
    echo STASYNC end
    quit
  end
  let xa = ln(delta)
  let ra = miss

  * far end, widened until Q comes earlier
  let dtarget = fars[index]
{{ point() }}
  let xb = ln(delta)
  let rb = miss
  let widened = 0
  while rb >= 0 and widened < {{ widenings }}
    let xa = xb
    let ra = rb
    let dtarget = dtarget * {{ ratio|spice }}
{{ point() }}
    let xb = ln(delta)
    let rb = miss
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
    let x = xb - rb * (xb - xa) / (rb - ra * weight)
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
        let weight = 1
      else
        let weight = weight / 2
      end
      let xb = x
      let rb = miss
      if abs(miss) <= {{ tolerance|spice }}
        let found = 1
      end
    end
  end
  if found = 0
    echo STASYNC record failure
    print side goal dtarget miss tries
    echo STASYNC end
    quit
  end
  echo STASYNC record window
  print side goal xa ra xb rb found tries widened
  echo STASYNC end
  let index = index + 1
end

echo STASYNC done
.endc
.end
