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
* Every run starts from its operating point, with the data at the old level.
{% if latch -%}
* The gate starts high, so that the open latch holds Q on the old rail.
{% else -%}
* The clock starts high, and the nodeset starts the operating-point search
* with the master holding the old level, which the open slave passes to Q.
* The clock falls at {{ opens|spice }} s to open the master.
{% endif -%}
* The reference trial checks that Q starts on the old rail. The {{ 'gate' if latch else 'clock' }}
* edge under test is at {{ clock|spice }} s.

vvdd   vpwr 0 {vdd}
vvss   vgnd 0 0
{% if latch -%}
vclock clk  0 pwl(0 {{ low }} {{ (clock - ramp / 2)|spice }} {{ low }} {{ (clock + ramp / 2)|spice }} {{ high }})
{%- else -%}
vclock clk  0 pwl(0 {{ high }} {{ opens|spice }} {{ high }} {{ (opens + ramp)|spice }} {{ low }}
+                     {{ (clock - ramp / 2)|spice }} {{ low }} {{ (clock + ramp / 2)|spice }} {{ high }})
.nodeset{% for node, level in nodeset.items() %} v(x1.{{ node }})={{ level|spice }}{% endfor %}
{%- endif %}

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

* A copy of the edge under test one ramp late, which only the halts read. It
* lets the cell's own clock buffers shut the master from the data before a
* trial may halt; at 0.4 ramps past the edge it let a latch halt while the
* data could still move its loop. It is behavioural, because a stop on time
* puts a breakpoint in the transient, where ngspice restarts its steps small.
blate  late 0 v = {vdd} * min(1, max(0, (time - {{ (clock + ramp)|spice }}) / {{ ramp|spice }} + 0.5))

* The data time as the deck evaluates it, read back through @iprobe[dc].
iprobe tprobe 0 dc {tc + tf}
rprobe tprobe 0 1
{%- endmacro %}

{#- --------------------------------------------------------------------------
  halts: breakpoints that end a transient once the trial is decided, that
  is when node late has passed 90% of the supply, both master nodes lie
  beyond their 10% bands on opposite rails and Q lies beyond its own on the
  side that the master holds. polarity, from the probe's kicks, tells which
  master node is high when Q is. Each stop line is a conjunction and either
  line ends the run. No figure of a trial moves after the stop, since the
  master is shut from the data by then and cannot turn back once its nodes
  are that far apart, so a halted trial measures what the full run would,
  in fewer steps.
--------------------------------------------------------------------------- #}
{% macro halts() -%}
{%- set upper = (vdd * decided)|spice -%}
{%- set lower = (vdd * (1 - decided))|spice -%}
{%- set high, low = (master, master_inverted) if polarity > 0 else (master_inverted, master) %}
    stop when v(late) gt {{ upper }} when v(q) gt {{ upper }} when v(x1.{{ high }}) gt {{ upper }} when v(x1.{{ low }}) lt {{ lower }}
    stop when v(late) gt {{ upper }} when v(q) lt {{ lower }} when v(x1.{{ low }}) gt {{ upper }} when v(x1.{{ high }}) lt {{ lower }}
{%- endmacro %}

{#- --------------------------------------------------------------------------
  trial: one transient with the data at vector target. It leaves captured,
  delay (last Q crossing after the clock edge, or -1), decision (last time
  the master nodes come within the decision level of each other, or -1),
  excursion and tdv. A caller's block runs on the trial's vectors before
  they are destroyed. decision_from is where the search for that last time
  starts. From the clock edge itself, a master that dipped just below the
  decision level there and rose at once left ngspice no crossing to find,
  which failed a window deck of hd dfrtp_1; the window decks start it a
  ramp earlier, which finds the same last crossing wherever one lies after
  the edge.
--------------------------------------------------------------------------- #}
{% macro trial(run_stop=stop|spice, halt=true, decision_from="$&tkv") %}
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
{%- if halt %}
{{ halts() }}
{%- endif %}
    tran {{ step }} $&trun 0 {{ tmax }}
    delete all
    let points = length(v(q))
    let tend = time[points - 1]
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
  meas tran tkm when v(clk)=vhalf {{ sense }}=1
  let tkv = tkm
{% if new_level > 0 %}
  meas tran qxm max v(q) from=$&tkv to=$&tend
  let qx = qxm
  let excursion = qx / {{ vdd }}
{% else %}
  meas tran qxm min v(q) from=$&tkv to=$&tend
  let qx = qxm
  let excursion = ({{ vdd }} - qx) / {{ vdd }}
{% endif %}
  let delay = -1
  meas tran qsm find v(q) at=$&tkv
  let qs = qsm
{%- if latch %}
  if qe > vhalf
    meas tran qfm min v(q) from=$&tkv to=$&tend
    let vfinal = vhigh
  else
    meas tran qfm max v(q) from=$&tkv to=$&tend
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
  meas tran smin min separation from=$&tkv to=$&tend
  let send = separation[points - 1]
  if smin < dlevel and send > dlevel
    meas tran tsm when separation=$&dlevel cross=LAST from={{ decision_from }}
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
  the D-to-Q delay of the same run. It runs in full and fails where Q did
  not start on the old rail.

  A latch drives Q from its one loop, and at balance hd dlxtp_1's Q rests
  at 0.80 of the supply, past the output threshold, so a crossing of the
  threshold does not mark the loop's decision. Where Q lies outside the 10%
  band of its final rail at any time after the gate edge, it is therefore
  timed where it last enters that band, in the trials and the reference.
--------------------------------------------------------------------------- #}
{% macro reference() -%}
let target = {{ early|spice }}
{% call trial(halt=false) %}
{%- if latch %}
  meas tran tqd when v(q)=$&vfinal cross=LAST
  let delay = tqd - actual
{%- endif %}
  let qstart = v(q)[0]
  if abs(qstart - {{ (vdd - new_level)|spice }}) > vlow
    echo STASYNC record failure
    print target qstart
    echo STASYNC end
    quit
  end
{% endcall %}
if captured = 0
  echo STASYNC record failure
  print target captured
  echo STASYNC end
  quit
end
{%- endmacro %}
