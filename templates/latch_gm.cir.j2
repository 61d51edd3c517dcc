* gm of one input device at the integration-start bias (vgs = vcm, vds = vdd, vs = 0):
* corner {{ corner }} {{ temp }} C. Ideal bias sources (bench only).
.lib {{ lib }} {{ corner }}
.temp {{ temp }}
vgq gq 0 {{ vcm }}
vdq dq 0 {{ vdd }}
xq dq gq 0 0 sky130_fd_pr__{{ in_model }} W={{ w_in }} L={{ l_in }} nf={{ nf_in }}
.control
op
let gmq = @m.xq.msky130_fd_pr__{{ in_model }}[gm]
echo RESULT gm $&gmq
echo RESULT done 1
.endc
.end
