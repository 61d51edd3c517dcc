* latch history bench: corner {{ corner }} {{ temp }} C; dut {{ dut }}
* The first decision (clock edge at {{ tclk0 }} s) is made on a large input of either sign
* ({{ vprev }} V); during the following precharge the input steps to the level under test, and
* the second decision is read {{ tread }} s after the second rising edge. The decision threshold
* of the second decision is bisected to {{ resolution }} V for each sign of the first one:
* RESULT th_pos / th_neg. A latch that resets fully between decisions gives th_pos = th_neg.
{% include "latch_common.cir.j2" %}
.control
{% for name, sg in (("pos", 1), ("neg", -1)) %}
let lo = {{ -vrange }}
let hi = {{ vrange }}
while hi - lo > {{ resolution }}
  let mid = (lo + hi) / 2
  let p1 = {{ vcm }} + {{ sg * vprev / 2 }}
  let n1 = {{ vcm }} - {{ sg * vprev / 2 }}
  let p2 = {{ vcm }} + mid / 2
  let n2 = {{ vcm }} - mid / 2
  alter @vsp[pulse] = [ $&p1 $&p2 {{ hist_t }} 1e-11 1e-11 1 2 ]
  alter @vsn[pulse] = [ $&n1 $&n2 {{ hist_t }} 1e-11 1e-11 1 2 ]
  tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
  let dec = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
  if dec > 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
end
let th = (lo + hi) / 2
echo RESULT th_{{ name }} $&th
{% endfor %}
echo RESULT done 1
.endc
.end
