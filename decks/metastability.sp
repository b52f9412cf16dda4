* stasync metastability: {{ cell }} {{ corner }}, data {{ edge }}, reltol {{ reltol }}
*==============================================================================
* metastability.sp
* Balance-point bisection and sampling on one data edge
*==============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {{ process }}
.include "$ROOT/{{ netlist }}"
.temp {{ temp }}
.option reltol={{ reltol }} trtol={{ trtol }} method=gear
.param vdd={{ vdd }} sr={{ ramp|spice }} tc={{ early|spice }} tf=0

* Gear integration, because the trapezoidal rule rings where Q switches while
* the master is still deciding, which moved the decision time of single
* samples by up to 5 ps at tt. trtol grows as reltol shrinks, so that the
* truncation-error control, which does not bind at the baseline, does not
* start to bind in the convergence rerun either: where it did, neighbouring
* runs took different steps and single samples jumped by up to 100 ps.
* Halving the step cap is what tests the time discretisation.

*------------------------------------------------------------------------------
* Supplies and clock
*------------------------------------------------------------------------------
* The first clock edge stores the old level, so Q starts from a known rail.
* The second edge, at {{ clock|spice }} s, is the one under test.

vvdd   vpwr 0 {vdd}
vvss   vgnd 0 0
vclock clk  0 pwl(0 0 {{ rise1|spice }} 0 {{ (rise1 + ramp)|spice }} {vdd}
+                     {{ fall1|spice }} {vdd} {{ (fall1 + ramp)|spice }} 0
+                     {{ (clock - ramp / 2)|spice }} 0 {{ (clock + ramp / 2)|spice }} {vdd})

*------------------------------------------------------------------------------
* Data
*------------------------------------------------------------------------------
* A behavioural ramp crossing 50% at tc + tf. Unlike a PWL source it puts no
* breakpoint at the data edge, so the time steps of neighbouring runs stay
* alike and the last decades of delta are not buried in step noise. tc is a
* coarse time with six significant digits and tf a fine offset, because ngspice
* substitutes vectors into commands with six digits only.

{% if edge == "rise" -%}
bdata  d    0 v = {vdd} * min(1, max(0, (time - tc - tf) / sr + 0.5))
{%- else -%}
bdata  d    0 v = {vdd} * (1 - min(1, max(0, (time - tc - tf) / sr + 0.5)))
{%- endif %}
{{ instance }}
cload  q    0 {{ load|spice }}

* The data time as the deck evaluates it, read back through @iprobe[dc].
iprobe tprobe 0 dc {tc + tf}
rprobe tprobe 0 1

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

{#- --------------------------------------------------------------------------
  trial: one transient with the data at vector target. It leaves captured,
  delay (last Q crossing after the clock edge, or -1), decision (last time
  the master nodes come within the decision level of each other, or -1),
  excursion and tdv.
--------------------------------------------------------------------------- #}
{% macro trial() %}
  let f = target - tcv
  let fu = $&f
  let actual = tcv + fu
  alterparam tc = $&tcv
  alterparam tf = $&fu
  reset
  let trun = {{ stop|spice }}
  let ext = 0
  let decided = 0
  while decided = 0
    tran {{ step }} $&trun 0 {{ tmax }}
    let points = length(v(q))
    let qe = v(q)[points - 1]
    if qe > vhigh or qe < vlow
      let decided = 1
    else
      if ext < {{ extensions }}
        destroy all
        let trun = trun + {{ extension|spice }}
        let ext = ext + 1
      else
        echo STASYNC record failure
        print target qe trun
        echo STASYNC end
        quit
      end
    end
  end
  let captured = 0
  if abs(qe - vnew) < vhalf
    let captured = 1
  end
  meas tran tkm when v(clk)=vhalf rise=2
  let tkv = tkm
{% if new_level > 0 %}
  meas tran qxm max v(q) from=$&tkv to=$&trun
  let qx = qxm
  let excursion = qx / {{ vdd }}
{% else %}
  meas tran qxm min v(q) from=$&tkv to=$&trun
  let qx = qxm
  let excursion = ({{ vdd }} - qx) / {{ vdd }}
{% endif %}
  let delay = -1
  meas tran qsm find v(q) at=$&tkv
  let qs = qsm
  if excursion > {{ output_fraction }} and abs(qs - vnew) > vhalf
    meas tran tqm when v(q)=vhalf cross=LAST from=$&tkv
    let delay = tqm - tkv
  end
  let decision = -1
  let separation = abs(v(x1.{{ master }}) - v(x1.{{ master_inverted }}))
  meas tran smin min separation from=$&tkv to=$&trun
  let send = separation[points - 1]
  if smin < dlevel and send > dlevel
    meas tran tsm when separation=$&dlevel cross=LAST from=$&tkv
    let decision = tsm - tkv
  end
  let tdv = @iprobe[dc]
  destroy all
{% endmacro %}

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
* Nominal clock-to-Q, data well ahead
*------------------------------------------------------------------------------

let target = {{ early|spice }}
{{ trial() }}
if captured = 0
  echo STASYNC record failure
  print target captured
  echo STASYNC end
  quit
end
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
