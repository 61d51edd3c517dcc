* flash3 transition points: bisection of vin on the whole tile, corner {{ corner }} {{ temp }} C,
* {{ runs }} run(s){% if mc %} of mismatch Monte Carlo (seed {{ seed }}){% endif %}; dut {{ dut }}
* Each step: one transient from the operating point (clock low: latches precharged, the ladder
* settled) with {{ cycles }} rising clock edge(s) at vin = mid, one period apart (the last decision
* sees the kickback history of the one before); the code b2 b1 b0 is read at {{ tstop }} s,
* {{ tread }} s after the last edge. T(k) = the vin where the code goes from below k to k or
* above, bisected over centre +- half to {{ resolution }} V (nominal: a code outside k-1..k is
* reported as an error; Monte Carlo: the bracket spans the neighbours' spread, T(k) is where
* code >= k begins){% if track %}; the centre moves with
* the ladder tap's mismatch shift read from an operating point of each run (kept in a shell
* variable: `destroy all` removes the op plot's vectors){% endif %}.
{% include "flash_common.cir.j2" %}
.control
set num_threads=1
{% if mc %}setseed {{ seed }}
mc_source
{% endif %}let run = 0
while run < {{ runs }}
{% if track %}  op
{% for k, centre, half, node, vnom in brackets %}  let shift = v({{ node }}) - {{ vnom }}
  set sh{{ k }} = $&shift
{% endfor %}  destroy all
{% endif %}{% for k, centre, half, node, vnom in brackets %}
  let lo = {{ centre }} - {{ half }}{% if track %} + ($sh{{ k }}){% endif %}

  let hi = {{ centre }} + {{ half }}{% if track %} + ($sh{{ k }}){% endif %}

  let idx = run * 100 + {{ k }}
  echo RESULT lo_$&idx $&lo
  while hi - lo gt {{ resolution }}
    let mid = (lo + hi) / 2
    alter vvin dc = $&mid
    tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
    let n = length(time) - 1
    let code = (v(b2)[n] gt {{ vdd / 2 }}) * 4 + (v(b1)[n] gt {{ vdd / 2 }}) * 2 + (v(b0)[n] gt {{ vdd / 2 }})
{% if not mc %}    if code lt {{ k - 1 }}
      echo RESULT wrongcode_$&idx $&code
    end
    if code gt {{ k }}
      echo RESULT wrongcode_$&idx $&code
    end
{% endif %}    if code ge {{ k }}
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let tk = (lo + hi) / 2
  echo RESULT t_$&idx $&tk
{% endfor %}
  let run = run + 1
{% if mc %}  mc_source
{% endif %}end
echo RESULT done 1
.endc
.end
