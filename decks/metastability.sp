* stasync metastability: {{ cell }} {{ corner }}, data {{ edge }}, reltol {{ reltol }}
*==============================================================================
* metastability.sp
* Balance-point bisection and sampling on one data edge
*==============================================================================

{% from "trial.sp" import circuit, reference, trial with context -%}
{{ circuit() }}

.control
set num_threads=1
set numdgt=15

*------------------------------------------------------------------------------
* Vectors
*------------------------------------------------------------------------------
* Every vector is made here, in the constant plot, because a vector made
* after a transient belongs to that transient's plot and vanishes with it.

let vhalf    = {{ vdd }} * {{ output_fraction }}
let vnew     = {{ new_level }}
let vhigh    = {{ vdd }} * {{ decided }}
let vlow     = {{ vdd }} * (1 - {{ decided }})
let tcv      = {{ early|spice }}
let target   = 0
let f        = 0
let fu       = 0
let actual   = 0
let trun     = {{ stop|spice }}
let ext      = 0
let decided  = 0
let qe       = 0
let points   = 0
let captured = 0
let tkv      = 0
let qx       = 0
let qs       = 0
let send     = 0
let excursion = 0
let delay    = 0
let tdv      = 0
let decision = 0
let dlevel   = {{ vdd }} * {{ decision }}
let lo       = {{ low_end|spice }}
let hi       = {{ high_end|spice }}
let mid      = 0
let steps    = 0
let bracket  = 0
let b        = 0
let floor    = 0
let dl       = {{ first_delta|spice }}
let index    = 0
let dtarget  = 0
let delta    = 0
let side     = 0
let extra    = 0
let added    = 0
let count    = 0
let main     = 0
let latest   = 0
let lm       = 0
let d1       = 0
let d2       = 0
let l1       = 0
let l2       = 0
let slope1   = 0
let slope2   = 0
{# circuit and trial: trial.sp #}
{#- sample: both sides of the balance point at distance dtarget --------------- #}
{% macro sample(flag) %}
  let latest = -1
  let side = 0
  while side < 2
    if side = 0
      let target = b - dtarget
    else
      let target = b + dtarget
    end
{{ trial() }}
    if side = 0
      let delta = b - actual
    else
      let delta = actual - b
    end
    if delay > latest
      let latest = delay
    end
    let extra = {{ flag }}
    echo STASYNC record sample
    print side dtarget delta target actual tdv captured delay decision excursion extra ext
    echo STASYNC end
    let side = side + 1
  end
  let count = count + 1
{% endmacro %}

*------------------------------------------------------------------------------
* {{ reference_title }}
*------------------------------------------------------------------------------

{{ reference() }}
echo STASYNC record nominal
print delay decision excursion tkv tdv
echo STASYNC end

*------------------------------------------------------------------------------
* Bracket ends
*------------------------------------------------------------------------------

let target = lo
{{ trial() }}
let lo = actual
if captured = 0
  echo STASYNC record failure
  print lo captured
  echo STASYNC end
  quit
end
let target = hi
{{ trial() }}
let hi = actual
if captured = 1
  echo STASYNC record failure
  print hi captured
  echo STASYNC end
  quit
end

*------------------------------------------------------------------------------
* Bisection to the balance point
*------------------------------------------------------------------------------
* tc moves to the rounded low end whenever the bracket falls below 1e-5 of the
* fine offset, so the six-digit fine value always resolves the bracket.

let bracket = hi - lo
while steps < {{ bisection_steps }} and bracket > {{ bisection_floor|spice }}
  let target = (lo + hi) / 2
{{ trial() }}
  if captured = 1
    let lo = actual
  else
    let hi = actual
  end
  let bracket = hi - lo
  if bracket < 1e-5 * abs(fu)
    let tcv = $&lo
  end
  let steps = steps + 1
end
let b = (lo + hi) / 2
echo STASYNC record balance
print b bracket steps tcv
echo STASYNC end

{% if deltas is none %}
*------------------------------------------------------------------------------
* Sampling down to the floor, with inserted points at bends
*------------------------------------------------------------------------------
* Main points fall {{ ratio }} apart in delta from {{ first_delta }} s. Where the
* slope of the latest Q crossing against ln(delta) changes by more than
* {{ slope_change }} of itself between neighbouring pairs, one more point is
* placed between the last two, up to {{ insertions }} in all.

let tcv = $&b
let floor = {{ floor_factor }} * bracket
while dl >= floor and count < {{ max_points }}
  let dtarget = dl
{{ sample(0) }}
  let lm = latest
  if main >= 2 and added < {{ insertions }} and l1 > 0 and l2 > 0 and lm > 0
    let slope2 = (l1 - l2) / ln(d2 / d1)
    let slope1 = (lm - l1) / ln(d1 / dl)
    if abs(slope1 - slope2) > {{ slope_change }} * abs(slope2)
      let dtarget = sqrt(d1 * dl)
{{ sample(1) }}
      let added = added + 1
    end
  end
  let d2 = d1
  let l2 = l1
  let d1 = dl
  let l1 = lm
  let main = main + 1
  let dl = dl / {{ ratio }}
end
{% else %}
*------------------------------------------------------------------------------
* Sampling at the baseline's deltas
*------------------------------------------------------------------------------
* The convergence rerun samples exactly the distances of the baseline's fit
* range, measured from its own balance point, so both runs fit the same ranks.

let tcv = $&b
compose dlist values {{ deltas|map("spice")|join(" ") }}
let index = 0
while index < length(dlist)
  let dtarget = dlist[index]
{{ sample(0) }}
  let index = index + 1
end
{% endif %}

echo STASYNC done
.endc
.end
