td_switches on-resistance of each switch at full width
.param vdd=1.2
.param vout={2*vdd-0.2}

* phase 1: pmos on v1 on, m2 charging v2
vina vina 0 {vdd}
vouta vouta 0 {vout}
vnwa nwa 0 {vout}
vv1a v1a 0 {vout+0.05}
vv2a v2a 0 {vdd-0.05}
vg1aa g1aa 0 0
vg1ba g1ba 0 0
vg2aa g2aa 0 {vout}
vg2ba g2ba 0 {vout}
xa vina v1a v2a vouta nwa g1aa g1ba g2aa g2ba 0 td_switches

* phase 2: mirror image
vinb vinb 0 {vdd}
voutb voutb 0 {vout}
vnwb nwb 0 {vout}
vv1b v1b 0 {vdd-0.05}
vv2b v2b 0 {vout+0.05}
vg1ab g1ab 0 {vout}
vg1bb g1bb 0 {vout}
vg2ab g2ab 0 0
vg2bb g2bb 0 0
xb vinb v1b v2b voutb nwb g1ab g1bb g2ab g2bb 0 td_switches

.control
op
let rpmos1 = 0.05 / abs(i(vv1a))
let rnmos2 = 0.05 / abs(i(vv2a))
let rpmos2 = 0.05 / abs(i(vv2b))
let rnmos1 = 0.05 / abs(i(vv1b))
let switch_ron = rpmos1
if rpmos2 > switch_ron
  let switch_ron = rpmos2
end
if rnmos1 > switch_ron
  let switch_ron = rnmos1
end
if rnmos2 > switch_ron
  let switch_ron = rnmos2
end
print rpmos1 rpmos2 rnmos1 rnmos2 switch_ron
.endc
.end
