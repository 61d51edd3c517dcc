* latch offset Monte Carlo: corner {{ corner }} {{ temp }} C, seed {{ seed }}, {{ runs }} runs;
* each run bisects the input difference to {{ resolution }} V; dut {{ dut }}
{% include "latch_common.cir.j2" %}
.control
setseed {{ seed }}
mc_source
let run = 0
while run < {{ runs }}
  let lo = {{ -vrange }}
  let hi = {{ vrange }}
  while hi - lo > {{ resolution }}
    let mid = (lo + hi) / 2
    let vp = {{ vcm }} + mid / 2
    let vn = {{ vcm }} - mid / 2
    alter vsp dc = $&vp
    alter vsn dc = $&vn
    tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
    let dec = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
    if abs(dec) < {{ vdd / 2 }}
      echo RESULT unresolved_$&run $&mid
    end
    if dec > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let off = (lo + hi) / 2
  echo RESULT off_$&run $&off
  let run = run + 1
  mc_source
end
echo RESULT done 1
.endc
.end
