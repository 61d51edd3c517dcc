* drain current of each MOS flavour at |Vgs| = |Vds| = {{ vdd }} V: corner {{ corner }} {{ temp }} C
* (identifies which device a corner section makes fast). Ideal bias sources: bench only.
.lib {{ lib }} {{ corner }}
.temp {{ temp }}
{% for d in devices %}
vd{{ loop.index0 }} d{{ loop.index0 }} 0 {{ vdd if d.kind == "nmos" else 0 }}
vg{{ loop.index0 }} g{{ loop.index0 }} 0 {{ vdd if d.kind == "nmos" else 0 }}
vs{{ loop.index0 }} s{{ loop.index0 }} 0 {{ 0 if d.kind == "nmos" else vdd }}
x{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} s{{ loop.index0 }} s{{ loop.index0 }} sky130_fd_pr__{{ d.model }} W={{ d.w }} L={{ d.l }} nf=1
{% endfor %}
.control
op
{% for d in devices %}
let id{{ loop.index0 }} = abs(i(vd{{ loop.index0 }}))
echo RESULT id_{{ d.model }} $&id{{ loop.index0 }}
{% endfor %}
echo RESULT done 1
.endc
.end
