* stasync hold: {{ cell }} {{ corner }}, data {{ edge }}, reltol {{ reltol }}
*==============================================================================
* hold.sp
* Master held at balance: the slave's own flip and return
*==============================================================================

{% from "trial.sp" import circuit, reference, trial with context -%}
{{ circuit() }}

*------------------------------------------------------------------------------
* Hold and release
*------------------------------------------------------------------------------
* With the data at the balance point, a conductance of {{ gain }} S pulls the
* master's differential voltage to its DC balance value of {{ held|spice }} V
* from {{ hold_on|spice }} s, the nominal clock-to-Q after the clock edge, to
* {{ hold_off|spice }} s. It is switched in and out over {{ ramp_edge|spice }} s.
* At the release a current pulse of {{ kick_current|spice }} A for 10 ps starts
* the master's decision, one way or the other by its sign.

.param hold=0 kick=0
bhold x1.{{ master }} 0 i = {hold} * (v(x1.{{ master }}) - v(x1.{{ master_inverted }}) - {{ held|spice }})
+ * min(1, max(0, (time - {{ hold_on|spice }}) / {{ ramp_edge|spice }}))
+ * min(1, max(0, ({{ hold_off|spice }} - time) / {{ ramp_edge|spice }}))
ikick 0 x1.{{ master }} pwl(0 0 {{ hold_off|spice }} 0 {{ (hold_off + 1e-12)|spice }} {kick}
+                          {{ (hold_off + 11e-12)|spice }} {kick} {{ (hold_off + 12e-12)|spice }} 0)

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
let b         = {{ balance|spice }}
let nominal   = 0
let direction = 0
let kval      = 0
let flip      = 0
let flipped   = 0
let settle    = 0
let settled   = 0
let vsettle   = {{ vdd }} * {{ decided if new_level > 0 else 1 - decided }}
let qfar      = 0
let qheld     = 0
let tfirst    = 0
let offv      = {{ hold_off|spice }}
let runstop   = {{ run_stop|spice }}

*------------------------------------------------------------------------------
* {{ reference_title }}, no hold
*------------------------------------------------------------------------------

{{ reference() }}
let nominal = delay
echo STASYNC record nominal
print delay tkv
echo STASYNC end

*------------------------------------------------------------------------------
* Held runs, released each way
*------------------------------------------------------------------------------
* Where flipped is 1, flip is Q's first crossing of the output threshold
* before the release, timed from the nominal clock-to-Q. Where Q is also
* decided at the release, within 10% of the supply of the level it flips
* to, settled is 1 and settle is its first crossing of that 10% level, timed
* the same way. decision and delay are the trial's, timed from the clock
* edge, so after the release they are the master's decision and Q's return.

alterparam hold = {{ gain|spice }}
let tcv = $&b
let target = b
let direction = 1
while direction > -2
  let kval = {{ kick_current|spice }} * direction
  alterparam kick = $&kval
{% call trial("runstop") %}
  let flip = 0
  let flipped = 0
  let settle = 0
  let settled = 0
{% if new_level > 0 %}
  meas tran qfm max v(q) from=$&tkv to=$&offv
{% else %}
  meas tran qfm min v(q) from=$&tkv to=$&offv
{% endif %}
  let qfar = qfm
  meas tran qhm find v(q) at=$&offv
  let qheld = qhm / {{ vdd }}
  if (qfar - vhalf) * (qs - vhalf) < 0
    meas tran tfm when v(q)=vhalf cross=1 from=$&tkv
    let flip = tfm - tkv - nominal
    let flipped = 1
    if abs(qhm - vnew) < vlow
      meas tran tsm when v(q)=$&vsettle cross=1 from=$&tkv
      let settle = tsm - tkv - nominal
      let settled = 1
    end
  end
{% endcall %}
  echo STASYNC record held
  print direction flipped flip settled settle qheld decision delay captured ext
  echo STASYNC end
  let direction = direction - 2
end

echo STASYNC done
.endc
.end
