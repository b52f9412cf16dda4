* stasync probe: {{ cell }} {{ corner }}, nominal clock-to-Q and kick growth
*==============================================================================
* probe.sp
* Nominal clock-to-Q and master-latch kick growth
*==============================================================================

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {{ process }}
.include "$ROOT/{{ netlist }}"
.temp {{ temp }}
.option reltol={{ reltol }}
.param vdd={{ vdd }} kick=0

*------------------------------------------------------------------------------
* Supplies, clock and data
*------------------------------------------------------------------------------
{% if latch -%}
* GATE stays high, so the latch is open and Q follows D: D rises and falls
* once, and both output edges are timed from D, the latch's reference.

vvdd   vpwr 0 {vdd}
vvss   vgnd 0 0
vclock clk  0 pwl(0 {vdd} 1 {vdd})
{%- else -%}
* The clock rises three times. The first edge stores 0, the second captures 1
* and the third captures 0, so both output edges are timed in one run.

vvdd   vpwr 0 {vdd}
vvss   vgnd 0 0
vclock clk  0 pwl(0 0 {{ rise1|spice }} 0 {{ (rise1 + ramp)|spice }} {vdd}
+                     {{ fall1|spice }} {vdd} {{ (fall1 + ramp)|spice }} 0
+                     {{ rise2|spice }} 0 {{ (rise2 + ramp)|spice }} {vdd}
+                     {{ fall2|spice }} {vdd} {{ (fall2 + ramp)|spice }} 0
+                     {{ rise3|spice }} 0 {{ (rise3 + ramp)|spice }} {vdd})
{%- endif %}
vdata  d    0 pwl(0 0 {{ data1|spice }} 0 {{ (data1 + ramp)|spice }} {vdd}
+                     {{ data2|spice }} {vdd} {{ (data2 + ramp)|spice }} 0)
{{ instance }}
cload  q    0 {{ load }}

*------------------------------------------------------------------------------
* Kick source on the master node
*------------------------------------------------------------------------------
* Zero during the clock-to-Q run. For the kick run the clock is held high,
* the master loop is set on its balance point by .nodeset, and about
* {{ kick_charge }} C is injected at 10 ps to start the growth.

.nodeset v(x1.{{ master }})={{ vdd / 2 }} v(x1.{{ master_inverted }})={{ vdd / 2 }}
ikick 0 x1.{{ master }} pwl(0 0 10p 0 11p {kick} 21p {kick} 22p 0)

.control
set num_threads=1
set numdgt=15

let vhalf = {{ vdd }} * {{ output_fraction }}
let rise = 0
let fall = 0
let high = 0
let low = 0
let vm = 0
let vb = 0
let growth = 0
let rough = 0
let kstop = {{ kick_long }}
let kmax = {{ kick_long }} / 4000
let pass = 0
let tau = 0
let vq = 0
let direction = 0
let kval = 0
let slowest = 0
let dlevel = {{ decision }} * {{ vdd }}
let decided = 0
let points = 0
let qend = 0
let propagation = 0

{% if latch -%}
* D-to-Q, both edges, with the latch open
tran {{ step }} {{ stop|spice }} 0 {{ tmax }}
meas tran clk2 when v(d)=vhalf rise=1
meas tran q2 when v(q)=vhalf cross=LAST from={{ data1|spice }} to={{ data2|spice }}
meas tran clk3 when v(d)=vhalf fall=1
meas tran q3 when v(q)=vhalf cross=LAST from={{ data2|spice }}
meas tran qhigh find v(q) at={{ data2|spice }}
{%- else -%}
* clock-to-Q, both edges
tran {{ step }} {{ stop|spice }} 0 {{ tmax }}
meas tran clk2 when v(clk)=vhalf rise=2
meas tran q2 when v(q)=vhalf cross=LAST from={{ rise2|spice }} to={{ rise3|spice }}
meas tran clk3 when v(clk)=vhalf rise=3
meas tran q3 when v(q)=vhalf cross=LAST from={{ rise3|spice }}
meas tran qhigh find v(q) at={{ rise3|spice }}
{%- endif %}
meas tran qlow find v(q) at={{ stop|spice }}
let rise = q2 - clk2
let fall = q3 - clk3
let high = qhigh / {{ vdd }}
let low = qlow / {{ vdd }}
let slowest = rise
if fall > rise
  let slowest = fall
end
echo STASYNC record nominal
print rise fall high low
echo STASYNC end
destroy all

* balance point of the master loop, clock held {{ 'low' if latch else 'high' }}
alter @vclock[pwl] = [ 0 {{ closed }} 1 {{ closed }} ]
alter @vdata[pwl] = [ 0 0 1 0 ]
op
let vm = v(x1.{{ master }})
let vb = v(x1.{{ master_inverted }})
let vq = v(q)
echo STASYNC record balance
print vm vb vq
echo STASYNC end
destroy all

*------------------------------------------------------------------------------
* Kick growth in both directions
*------------------------------------------------------------------------------
* A coarse run sizes the fine one. The fine run also times the master's
* decision (the two nodes {{ decision }} of the supply apart) and Q's last
* crossing after it, which is the master-to-Q delay from the balance state.

let direction = 1
while direction > -2
  let kval = {{ kick_current }} * direction
  alterparam kick = $&kval
  reset
  alter @vclock[pwl] = [ 0 {{ closed }} 1 {{ closed }} ]
  alter @vdata[pwl] = [ 0 0 1 0 ]
  let kstop = {{ kick_long }}
  let kmax = {{ kick_long }} / 4000
  let pass = 0
  while pass < 2
    tran $&kmax $&kstop 0 $&kmax
    let difference = (v(x1.{{ master }}) - v(x1.{{ master_inverted }}) - (vm - vb)) * direction
    meas tran dmax max difference
    let growth = dmax
    if growth < {{ decision }} * {{ vdd }}
      echo STASYNC record failure
      print direction growth pass
      echo STASYNC end
      quit
    end
    meas tran t1 when difference={{ kick_low }} cross=1
    meas tran t2 when difference={{ kick_high }} cross=1
    let rough = (t2 - t1) / ln({{ kick_high }} / {{ kick_low }})
    let kstop = t2 + 8 * rough + 20 * slowest
    let kmax = rough / {{ kick_points }}
    if pass = 1
      let tau = rough
      meas tran tdm when difference=$&dlevel cross=1
      let decided = tdm
      let points = length(v(q))
      let qend = v(q)[points - 1]
      let propagation = -1
      if abs(qend - vq) > vhalf
        meas tran tqm when v(q)=vhalf cross=LAST
        let propagation = tqm - decided
      end
    end
    destroy all
    let pass = pass + 1
  end
  echo STASYNC record kick
  print direction tau decided qend propagation
  echo STASYNC end
  let direction = direction - 2
end

echo STASYNC done
.endc
.end
