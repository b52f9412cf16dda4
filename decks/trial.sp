*==============================================================================
* trial.sp
* Circuit and transient trial of the metastability decks
*==============================================================================
{#- circuit: the cell under test, its supplies, clock, data and load --- #}
{% macro circuit() -%}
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
* The first {{ 'closing gate' if latch else 'clock' }} edge stores the old level, so Q starts from a known rail.
* The second edge, at {{ clock|spice }} s, is the one under test.

vvdd   vpwr 0 {vdd}
vvss   vgnd 0 0
vclock clk  0 pwl(0 {{ low }} {{ rise1|spice }} {{ low }} {{ (rise1 + ramp)|spice }} {{ high }}
+                     {{ fall1|spice }} {{ high }} {{ (fall1 + ramp)|spice }} {{ low }}
+                     {{ (clock - ramp / 2)|spice }} {{ low }} {{ (clock + ramp / 2)|spice }} {{ high }})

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
{%- endmacro %}

{#- --------------------------------------------------------------------------
  trial: one transient with the data at vector target. It leaves captured,
  delay (last Q crossing after the clock edge, or -1), decision (last time
  the master nodes come within the decision level of each other, or -1),
  excursion and tdv. A caller's block runs on the trial's vectors before
  they are destroyed.
--------------------------------------------------------------------------- #}
{% macro trial(run_stop=stop|spice) %}
  let f = target - tcv
  let fu = $&f
  let actual = tcv + fu
  alterparam tc = $&tcv
  alterparam tf = $&fu
  reset
  let trun = {{ run_stop }}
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
  meas tran tkm when v(clk)=vhalf {{ sense }}=2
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
{%- if latch %}
  if qe > vhalf
    meas tran qfm min v(q) from=$&tkv to=$&trun
    let vfinal = vhigh
  else
    meas tran qfm max v(q) from=$&tkv to=$&trun
    let vfinal = vlow
  end
  if abs(qfm - qe) > abs(vfinal - qe)
    meas tran tqm when v(q)=$&vfinal cross=LAST from=$&tkv
    let delay = tqm - tkv
  end
{%- else %}
  if excursion > {{ output_fraction }} and abs(qs - vnew) > vhalf
    meas tran tqm when v(q)=vhalf cross=LAST from=$&tkv
    let delay = tqm - tkv
  end
{%- endif %}
  let decision = -1
  let separation = abs(v(x1.{{ master }}) - v(x1.{{ master_inverted }}))
  meas tran smin min separation from=$&tkv to=$&trun
  let send = separation[points - 1]
  if smin < dlevel and send > dlevel
    meas tran tsm when separation=$&dlevel cross=LAST from=$&tkv
    let decision = tsm - tkv
  end
{%- if caller is defined %}
{{ caller() }}
{%- endif %}
  let tdv = @iprobe[dc]
  destroy all
{% endmacro %}

{#- --------------------------------------------------------------------------
  reference: the trial that times the reference delay into vector delay. A
  flip-flop's is its clock-to-Q with the data well ahead. A latch is open
  then, and Q has followed D before the gate closes, so its reference is
  the D-to-Q delay of the same run.

  A latch drives Q from its one loop through an inverter that drifts while
  the loop hovers, so a crossing of the output threshold does not mark the
  loop's decision. Where Q lies outside the 10% band of its final rail at
  any time after the gate edge, it is therefore timed where it last enters
  that band, in the trials and the reference.
--------------------------------------------------------------------------- #}
{% macro reference() -%}
let target = {{ early|spice }}
{% if latch -%}
{% call trial() %}
  meas tran tqd when v(q)=$&vfinal cross=LAST
  let delay = tqd - actual
{% endcall %}
{%- else -%}
{{ trial() }}
{%- endif %}
if captured = 0
  echo STASYNC record failure
  print target captured
  echo STASYNC end
  quit
end
{%- endmacro %}
